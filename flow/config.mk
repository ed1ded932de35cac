# SAR logic, stock flow on sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd
export WORK_HOME = $(PROJECT_ROOT)/build/flow

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# The stock rule reads the period out of the SDC as picoseconds, but the SDC is in ns
export ABC_CLOCK_PERIOD_IN_PS = 16667

# Liberty corners
# ss_n40C_1v60 is slower than ss_100C_1v60 on this design's paths, at 1.60 V the
# cells lose more to the cold threshold than to the hot mobility.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Reset-type flip-flops only
# The set-type flip-flop's clock-to-output is about 0.5 ns longer at the slow
# corner than the reset type's, more than the control outputs' budgets allow.
# Synthesis then stores the bits that are high in idle inverted.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
    sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 \
    sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# Floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Port buffers on the inputs only
# Every output already drives a kit buffer at the logic's edge in the top cell, and
# a second buffer here costs about 0.25 ns of the control outputs' budgets of 1.6 to 1.8 ns.
export BUFFER_PORTS_ARGS = -inputs

# Clock tree of the kit's largest clock buffer
# Two levels of clkbuf_8 take about 0.57 ns at the slow corner before any flip-flop,
# which the control outputs' budgets cannot spare. clkbuf_16 at both levels saves 0.04 ns.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_16

# Timing repair
# The tree is built without repair, then the SDC is read again with propagated
# clocks and the design repaired against the real insertion delay.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export SAR_LOGIC_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Detailed router seed
export OR_SEED = 17
