# OpenROAD-flow-scripts configuration of the code register
export DESIGN_NAME = stoic_bias_regs
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/stoic_bias_regs.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# The edge and bit counters are incrementers.
export SYNTH_ARGS = -noabc

# repair and timing at both corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold is repaired 0.1 ns past zero, which leaves room for the change from the flow's estimate
# to the extracted parasitics.
export HOLD_SLACK_MARGIN = 0.1

# 42 registers and about 130 cells, some 1900 um2 at placement with the taps. A 60 um square core
# holds them at about 55%, and the 10 um ring leaves room for the 21 pins and for the met4 and
# met5 straps (27 um pitch) to cross the core twice.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70

# Just above the core's fill at placement, so the cells spread almost evenly and global routing
# meets no congestion. The placer raises anything below about 0.57 to that.
export PLACE_DENSITY = 0.60

export OR_SEED = 7
export NUM_CORES ?= 2

# corner figures and net counts for the flow bench
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_report.tcl
