export DESIGN_NAME = kaistep_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(KAISTEP_ROOT)/rtl/kaistep_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KAISTEP_ROOT)/flow/kaistep_sar.sdc

# SDC_FILE is unset by the clock tree step, so the post-tree script finds the SDC under this name.
export KAISTEP_SDC = $(SDC_FILE)

# CORNERS
# The slow view (1.60 V, 100 C) lies outside the specification's 1.62 to 1.98 V and -20 to 85 C.
# The fast view (1.95 V, -40 C) is colder than that range and 30 mV short of its top supply,
# because 1.95 V is the kit's highest.
KAISTEP_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KAISTEP_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KAISTEP_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# TIMING REPAIR
# The tree step repairs nothing itself. The post-tree script rereads the SDC so that port budgets
# count from the built tree, then repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KAISTEP_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# Power is reported at the typical view.
export KAISTEP_TYPICAL_LIB = $(KAISTEP_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
