export DESIGN_NAME = sar_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar_cal.sv
export SDC_FILE      = $(DESIGN_DIR)/sar_cal.sdc

# FLOORPLAN
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# TIMING CORNERS
# Repair works on both ends of the process. The slow view is the kit's lowest
# supply at 100 C and the fast one its highest at -40 C, both beyond the
# project's own corners (1.7 V and 1.9 V, 0 to 100 C).
export SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
