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
calibrate: cosim
	signoff sim signoff/feltank.toml calibrate --corner tt --samples 0 --out build/calibrate

clean:
	rm -rf $(COSIM_DIR)

.PHONY: all cosim test calibrate clean
