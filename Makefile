# atacama-loop: second-order SC delta-sigma modulator on IHP SG13G2

PYTHON ?= python3
BUILD := build
VENV := $(BUILD)/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# signoff's post steps call python3, so they must find the environment's first
WITH_VENV := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: all rtl venv layout latchup netlists picture top model-check model-sweep logic bias-table flow test signoff runtimes check crossings crossings-mismatch clean

all: rtl layout

rtl: $(BUILD)/rtl/cal_sar.vvp

$(BUILD)/rtl/cal_sar.vvp: rtl/cal_sar_cosim.sv rtl/cal_sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Drawn blocks, one script each; int1's also writes its input switch, bootsw
CELLS := int1 int2 bias cmp clkgen dsm
layout: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py layout/draw.py
	rm -f $@
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/$*.py
	test -s $@

# The assembly reads the blocks' cells and the netlist of circuits/dsm.sp
$(BUILD)/gds/dsm.gds: $(filter-out $(BUILD)/gds/dsm.gds,$(CELLS:%=$(BUILD)/gds/%.gds)) $(wildcard circuits/*.sp)

# Every part of an N+ active in the p-well within 20 um of a substrate tie (the kit's LU.b read part
# by part; the kit's deck judges whole shapes), in every drawn cell
latchup: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/latchup.py -rd gds="$(CELLS:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/bootsw.gds"

# The netlists that dsm.toml and modulator.toml simulate: Magic's extraction of each drawn cell
# through signoff extract, with the cells' extracted entries emptied so that Magic's is written,
# then layout/reduce.py merges parallel fingers and drops shorted dummies
LEAVES_DRAWN := int1 bootsw int2 cmp bias clkgen
netlists: layout
	rm -rf $(BUILD)/extracted $(BUILD)/reduced
	mkdir -p $(BUILD)/reduced
	signoff extract signoff/dsm.toml $(LEAVES_DRAWN:%=-D %_netlist=) --to $(BUILD)/extracted --out $(BUILD)/extract/dsm $(LEAVES_DRAWN)
	signoff extract signoff/modulator.toml -D dsm_netlist= --to $(BUILD)/extracted --out $(BUILD)/extract/modulator dsm
	for cell in $(LEAVES_DRAWN) dsm; do $(PYTHON) layout/reduce.py $(BUILD)/extracted/$$cell.spice $(BUILD)/reduced/$$cell.spice || exit 1; done

# doc/CELL.png of every drawn cell is generated from the layout and committed
picture: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/picture.py

# Main job: the whole modulator at the typical corner
top: rtl netlists venv
	$(WITH_VENV) signoff sim signoff/dsm.toml top --corner typical

# The model's block simulations and the model at one corner, without the transistor run, held
# to the specification's 60 dB. The planted fault ota1_tail_one_unit runs this.
CORNER ?= typical
model-check: rtl netlists venv
	$(WITH_VENV) signoff sim signoff/dsm.toml model_blocks --corner $(CORNER) --out $(BUILD)/model-check
	$(VENV)/bin/python -m measure.model --check $(BUILD)/model-check/spec/model_blocks/$(CORNER)/command.log

# cal_sar around the trim path model, and its reset test, in Icarus
logic:
	sh benches/logic.sh

# rtl/bias_code_table.svh from the bias_table bench at the typical corner, then the same table at
# every corner and over twelve mismatch samples at each (doc/cal_sar.rst); about five minutes of
# CPU, PARALLEL runs at a time
bias-table: netlists venv
	$(WITH_VENV) signoff sim signoff/dsm.toml bias_table --corner typical -j 1 --out $(BUILD)/bias_table/nominal
	$(VENV)/bin/python -m measure.bias_table $(BUILD)/bias_table/nominal/spec/bias_table/typical/bias_table.txt --write rtl/bias_code_table.svh
	$(WITH_VENV) signoff sim signoff/dsm.toml bias_table --corner typical,slow,fast -j $(PARALLEL) --out $(BUILD)/bias_table/corners
	$(WITH_VENV) signoff sim signoff/dsm.toml bias_table --corner typical,slow,fast --samples 12 -j $(PARALLEL) --out $(BUILD)/bias_table/samples

# cal_sar through the stock OpenROAD flow on ihp-sg13g2 (doc/flow.rst), into build/flow, and its
# figures from the flow's reports; about a minute. signoff runs the same script as the bench flow.
flow:
	bash flow/run.sh $(BUILD)/flow

test: venv
	$(VENV)/bin/python -m pytest -q tests

# Every configuration whole, all at once on the machine's cores, the longest chains first.
# dsm.toml takes all cores but one; its longest runs are top's three and the 36 trim samples, and
# the model bench reads top's record instead of running the same deck again. modulator.toml, whose
# top on the flat extraction is the longest single run, and then the drawn blocks' configurations
# take the last core one after another. A failing configuration does not stop the others, and each
# one's output is printed once all have ended.
CORES ?= $(shell nproc)
SHARE := $(shell n=$$(( $(CORES) - 1 )); [ $$n -ge 1 ] && echo $$n || echo 1)
LONGEST := signoff/dsm.toml
ASSEMBLY := signoff/modulator.toml
LEAVES := $(filter-out $(LONGEST) $(ASSEMBLY),$(CONFIGS))
signoff: rtl netlists venv
	@mkdir -p $(BUILD)/logs; \
	run() { $(WITH_VENV) signoff run -j $$1 $$2 > $(BUILD)/logs/$$(basename $$2 .toml).log 2>&1; \
	        echo $$? > $(BUILD)/logs/$$(basename $$2 .toml).status; }; \
	run $(SHARE) $(LONGEST) & \
	( for config in $(ASSEMBLY) $(LEAVES); do run 1 $$config; done ) & \
	wait; \
	status=0; \
	for config in $(LONGEST) $(ASSEMBLY) $(LEAVES); do \
	  name=$$(basename $$config .toml); \
	  echo "--- signoff run $$config"; cat $(BUILD)/logs/$$name.log; \
	  [ "$$(cat $(BUILD)/logs/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "--- run times"; $(VENV)/bin/python -m measure.runtimes $(BUILD)/signoff || status=1; \
	exit $$status

# Run time of every tool run of the last sign-off
runtimes: venv
	$(VENV)/bin/python -m measure.runtimes $(BUILD)/signoff

check: rtl test latchup signoff

# top and trim, then every block's shortest bench, at each crossing of crossings/crossings.toml,
# PARALLEL runs at a time; about seven CPU-hours, so it stays out of CI
PARALLEL ?= 2
crossings: rtl netlists venv
	$(WITH_VENV) python3 crossings/run.py --parallel $(PARALLEL)
	$(WITH_VENV) python3 crossings/report.py

# top at the three corners over two mismatch samples at each, outside CI, into the same report
crossings-mismatch: rtl netlists venv
	$(WITH_VENV) python3 crossings/run.py --mismatch 2 --parallel $(PARALLEL)
	$(WITH_VENV) python3 crossings/report.py

# The model's SNDR against input level at the three corners and every crossing, PARALLEL runs
# at a time; doc/model_sweep.rst and doc/model_sweep.csv hold the recorded results
model-sweep: rtl netlists venv
	$(WITH_VENV) python3 crossings/model_sweep.py --parallel $(PARALLEL)

clean:
	rm -rf $(BUILD)
