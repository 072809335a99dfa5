all: cosim

# COSIMULATION LIBRARY
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/sar_cal_cosim.so
COSIM_RTL := rtl/sar_cal_cosim.sv rtl/sar_cal.sv

# --x-initial-edge fires the falling edge of en at time zero, as Icarus and a
# real reset flop do, so the SAR shows code 1000 before en has ever risen.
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
calibrate: cosim extracted
	signoff sim configs/typical.toml calibrate --out build/calibrate

clean:
	rm -rf $(COSIM_DIR)

.PHONY: all cosim test calibrate clean

# LAYOUT
# Magic draws every block afresh from the script, and the default goal builds them for sign-off.
LAYOUT_DIR := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := pair tail_dac cap_bank

all: extracted

layout:
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw_core.tcl < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1 \
		|| { tail -20 $(LAYOUT_DIR)/magic.log; exit 1; }
	grep -q "^LAYOUT DONE" $(LAYOUT_DIR)/magic.log || { tail -20 $(LAYOUT_DIR)/magic.log; exit 1; }

# Whole-circuit benches simulate Magic's extraction with its parallel fingers merged.
extracted: layout
	rm -rf build/merged
	for cell in $(DRAWN); do \
		signoff extract signoff/$$cell.toml $$cell > $(LAYOUT_DIR)/extract_$$cell.log 2>&1 \
			|| { tail -20 $(LAYOUT_DIR)/extract_$$cell.log; exit 1; }; \
		python3 scripts/merge_extracted.py build/extracted/$$cell.spice cells/$$cell.spice build/merged/$$cell.spice \
			|| exit 1; \
	done

layout-png: layout
	$(PYTHON_EXE) scripts/plot_layout.py

.PHONY: layout extracted layout-png

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
crossings: cosim extracted
	signoff run configs/crossings.toml --out build/crossings

.PHONY: crossings
