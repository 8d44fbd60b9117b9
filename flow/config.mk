export DESIGN_NAME = curwake_seq
export DESIGN_NICKNAME = curwake_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(CURWAKE_RUN)/curwake_seq.sv
export SDC_FILE = $(CURWAKE_RUN)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners at the ends of VDDL, repaired together
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# port budgets count from the built tree, so timing is repaired after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CURWAKE_RUN)/post_cts.tcl
export CURWAKE_SDC = $(CURWAKE_RUN)/constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# one thread, because the placer's threads spin for minutes on a block this small
export NUM_CORES = 1
