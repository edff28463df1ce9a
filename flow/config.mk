# Houlux sequencer through the stock OpenROAD flow (ORFS at $FLOW_HOME), sky130hd. flow/run.sh sets HOULUX_ROOT.
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = houlux_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(HOULUX_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HOULUX_ROOT)/flow/sequencer.sdc
# the SDC again after the clock tree (flow/post_cts.tcl), where ORFS has unset SDC_FILE
export HOULUX_SDC         = $(HOULUX_ROOT)/flow/sequencer.sdc

# timing at the kit's slow and fast Liberty corners, the channel's supply and temperature range inside them
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# two threads for each tool: the machine's cores are shared
export NUM_CORES ?= 2

# ~1,500 cells and taps: a small core, loosely placed
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# repair a little past zero, so the routed parasitics keep the slack positive
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN  = 0.1

# the port budgets count from the built tree: timing repaired after the SDC is read again (flow/post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HOULUX_ROOT)/flow/post_cts.tcl
