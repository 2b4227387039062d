# Fillers go in before detailed routing, so the router's violation count covers them. The flow's
# own fill step after routing then finds the rows full.
log_cmd filler_placement $::env(FILL_CELLS)
check_placement
