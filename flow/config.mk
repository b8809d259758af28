LIMQA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = limqa_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(LIMQA_FLOW)/../rtl/limqa_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LIMQA_FLOW)/constraint.sdc

# The CTS step erases SDC_FILE, so post_cts.tcl reads the SDC under a name of its own.
export LIMQA_SDC = $(LIMQA_FLOW)/constraint.sdc

# ORFS would read the SDC's period, which is in ns, as ps.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# timing corners
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# With the capacitor search the cells take about 2900 um^2, which left the 70 um die at 84%
# and detailed placement failing during CTS; this core is about 36% full.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 5.52 5.44 94.3 95.2
export PLACE_DENSITY = 0.5

# timing repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LIMQA_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
