# atacama-loop: second-order SC delta-sigma modulator on IHP SG13G2

PYTHON ?= python3
BUILD := build

.PHONY: all rtl top test signoff check crossings clean

all: rtl

rtl: $(BUILD)/rtl/cal_sar.vvp

$(BUILD)/rtl/cal_sar.vvp: rtl/cal_sar_cosim.sv rtl/cal_sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Main job: the whole modulator at the typical corner
top: rtl
	signoff sim signoff/dsm.toml top --corner typical

test:
	$(PYTHON) -m pytest -q tests

# Every locked row at every corner; the verdict is the last line of signoff's output
signoff: rtl
	signoff run signoff/dsm.toml; status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

check: rtl test signoff

# Every block's shortest bench, then trim and top, at each crossing of crossings/crossings.toml,
# two runs at a time; about four CPU-hours, so it stays out of CI
crossings: rtl
	$(PYTHON) crossings/run.py
	$(PYTHON) crossings/report.py

clean:
	rm -rf $(BUILD)
