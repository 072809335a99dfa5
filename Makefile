all: cosim

# COSIMULATION LIBRARY
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/sar_cal_cosim.so
COSIM_RTL := rtl/sar_cal_cosim.sv rtl/sar_cal.sv

# --x-initial-edge fires the falling edge of en at time zero, so the SAR shows
# code 1000 before en has ever risen. Icarus does not fire it, and its reset
# test starts with unknown outputs until the first clock under en low.
# vlnggen names its library after a .v source only, so an all-SystemVerilog
# build comes out as .so and is renamed here.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -b vlnggen -- -Wall --x-initial-edge --top-module sar_cal_cosim $(abspath $(COSIM_RTL))
	mv $(COSIM_DIR)/.so $@

# TESTS
test:
	python3 -m pytest -q tests

# MAIN JOB
# One whole-circuit calibration at typical and mid band, about 1.5 minutes on one thread.
calibrate: cosim wired
	signoff sim configs/typical.toml calibrate --out build/calibrate

clean:
	rm -rf $(COSIM_DIR)

.PHONY: all cosim test calibrate clean

# LAYOUT
# Magic draws every block and the core afresh from the script, and the default goal builds the
# netlists that sign-off simulates.
LAYOUT_DIR := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := pair cap_bank tail_dac core
SCHEMATICS := cells/core.spice cells/pair.spice cells/tail_dac.spice cells/cap_bank.spice

all: wired

layout:
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	for cell in $(DRAWN); do \
		WRITE=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw_core.tcl < /dev/null > $(LAYOUT_DIR)/magic_$$cell.log 2>&1 \
			|| { tail -20 $(LAYOUT_DIR)/magic_$$cell.log; exit 1; }; \
		grep -q "^LAYOUT DONE" $(LAYOUT_DIR)/magic_$$cell.log || { tail -20 $(LAYOUT_DIR)/magic_$$cell.log; exit 1; }; \
	done

# Magic's extraction with its parallel fingers merged, then the wiring resistance of the
# recorded current paths and the tank lines' inductance (build/wired/)
extracted: layout
	rm -rf build/extracted build/merged
	signoff extract configs/extract.toml $(DRAWN) > $(LAYOUT_DIR)/extract.log 2>&1 \
		|| { tail -20 $(LAYOUT_DIR)/extract.log; exit 1; }
	for cell in $(DRAWN); do \
		python3 scripts/merge_extracted.py build/extracted/$$cell.spice build/merged/$$cell.spice $(SCHEMATICS) \
			|| exit 1; \
	done

wired: extracted
	rm -rf build/wired
	python3 scripts/wiring.py $(LAYOUT_DIR)/wiring.json build/wired $(foreach cell,$(DRAWN),$(cell)=build/merged/$(cell).spice)

layout-png: layout
	$(PYTHON_EXE) scripts/plot_layout.py

.PHONY: layout extracted wired layout-png

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
crossings: cosim wired
	signoff run configs/crossings.toml --out build/crossings

.PHONY: crossings

# MODEL RECORDS
# The model bench at every corner, the tail DAC's and the detector's mismatch samples, then
# all 16 band codes and 1000 mismatch draws from the model. About 15 minutes on 8 cores.
RECORDS_DIR := build/model_records

model-records: cosim wired
	signoff sim signoff/feltank.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out $(RECORDS_DIR)/model
	signoff sim signoff/tail_dac.toml steps --corner tt --samples 30 -j 8 --out $(RECORDS_DIR)/dac
	signoff sim signoff/feltank.toml detector_mismatch --corner tt --samples 30 -j 8 --out $(RECORDS_DIR)/detector
	python3 model/records.py $(RECORDS_DIR)/model/spec/model $(RECORDS_DIR)/dac/spec/steps \
		$(RECORDS_DIR)/detector/spec/detector_mismatch doc/model_records.rst

# The logic bench's amplitude table comes from the model at ss_hot, band code 15, where the
# swing stays under the headroom bound at every tail code, so every code can be a target.
amplitude-table: cosim wired
	signoff sim signoff/feltank.toml model --corner ss_hot --out build/model_table
	python3 model/table.py build/model_table/spec/model/ss_hot/model.json 15 benches/amplitude_table.mem

# LOGIC
logic:
	mkdir -p build/logic
	SIGNOFF_DIR=$(abspath build/logic) python3 benches/logic.py

flow:
	python3 flow/run.py build/flow

.PHONY: model-records amplitude-table logic flow

# DATASHEET PLOTS
# From the model records run, plus the band ends and a start-up at ss_cold.
PLOTS_DIR := build/plots
RUN_NAME ?= made on commit $(shell git rev-parse --short HEAD), $(shell date +%F)

plots: model-records
	signoff sim signoff/feltank.toml band --corner ss_hot,tt,ff_cold -j 3 --out $(PLOTS_DIR)/band
	signoff sim signoff/feltank.toml startup --corner ss_cold --out $(PLOTS_DIR)/startup
	python3 scripts/plot_datasheet.py $(RECORDS_DIR)/model/spec/model $(PLOTS_DIR)/band/spec/band \
		$(PLOTS_DIR)/startup/spec/startup/ss_cold "$(RUN_NAME)"

.PHONY: plots
