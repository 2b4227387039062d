# atacama-loop: second-order SC delta-sigma modulator on IHP SG13G2

PYTHON ?= python3
BUILD := build
VENV := $(BUILD)/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# signoff's post steps call python3, so they must find the environment's first
WITH_VENV := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: all rtl venv layout picture top flow test signoff runtimes check crossings clean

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

# Drawn first integrator and its input switch
layout: $(BUILD)/gds/int1.gds

$(BUILD)/gds/int1.gds: layout/int1.py
	rm -f $@ $(BUILD)/gds/bootsw.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/int1.py
	test -s $@ && test -s $(BUILD)/gds/bootsw.gds

# doc/int1.png is generated from the layout and committed
picture: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/picture.py

# Main job: the whole modulator at the typical corner
top: rtl layout venv
	$(WITH_VENV) signoff sim signoff/dsm.toml top --corner typical

# cal_sar through the stock OpenROAD flow on ihp-sg13g2 (doc/flow.rst), into build/flow, and its
# figures from the flow's reports; about a minute. signoff runs the same script as the bench flow.
flow:
	bash flow/run.sh $(BUILD)/flow

test: venv
	$(VENV)/bin/python -m pytest -q tests

# Every configuration whole; a failing one does not stop the others
signoff: rtl layout venv
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "--- signoff run $$config"; \
	  $(WITH_VENV) signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "--- run times"; $(VENV)/bin/python -m measure.runtimes $(BUILD)/signoff || status=1; \
	exit $$status

# Run time of every tool run of the last sign-off
runtimes: venv
	$(VENV)/bin/python -m measure.runtimes $(BUILD)/signoff

check: rtl test signoff

# Every block's shortest bench, then trim and top, at each crossing of crossings/crossings.toml,
# PARALLEL runs at a time; about four CPU-hours, so it stays out of CI
PARALLEL ?= 2
crossings: rtl layout venv
	$(WITH_VENV) python3 crossings/run.py --parallel $(PARALLEL)
	$(WITH_VENV) python3 crossings/report.py

clean:
	rm -rf $(BUILD)
