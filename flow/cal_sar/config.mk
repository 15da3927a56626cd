export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../../rtl/cal_sar.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# slang reads the SystemVerilog and defines SYNTHESIS, which selects the kit's latch clock gate
export SYNTH_HDL_FRONTEND = slang

# library corners
# At 1.6 V the registers are slower cold than hot, so ss_n40C_1v60 is the slowest view at or below
# the 1.62 V supply and ff_n40C_1v95 the fastest at the top of the range (the kit has no 1.98 V view).
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65

# run
export OR_SEED = 1
export NUM_CORES = 2
