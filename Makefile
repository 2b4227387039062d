# atacama-loop: second-order SC delta-sigma modulator on IHP SG13G2

PYTHON ?= python3
BUILD := build

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all rtl layout picture top test signoff check crossings clean

all: rtl layout

rtl: $(BUILD)/rtl/cal_sar.vvp

$(BUILD)/rtl/cal_sar.vvp: rtl/cal_sar_cosim.sv rtl/cal_sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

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
top: rtl layout
	signoff sim signoff/dsm.toml top --corner typical

test:
	$(PYTHON) -m pytest -q tests

# Every locked row at every corner; the verdict is the last line of each signoff run
signoff: rtl layout
	status=0; \
	signoff run signoff/int1.toml || status=1; \
	signoff run signoff/dsm.toml || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

check: rtl test signoff

# Every block's shortest bench, then trim and top, at each crossing of crossings/crossings.toml,
# two runs at a time; about four CPU-hours, so it stays out of CI
crossings: rtl
	$(PYTHON) crossings/run.py
	$(PYTHON) crossings/report.py

clean:
	rm -rf $(BUILD)
