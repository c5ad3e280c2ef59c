# ------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the Haylet sequencer
# ------------------------------------------------------------------
HAYLET_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
HAYLET_ROOT := $(abspath $(HAYLET_FLOW)/../..)

# Design
export DESIGN_NAME        = haylet_seq
export DESIGN_NICKNAME    = haylet_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(HAYLET_ROOT)/rtl/haylet_seq.sv
export SDC_FILE           = $(HAYLET_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The fast Liberty stops at 1.95 V, short of the 1.98 V that dvdd may
# reach, so the fast corner is slightly slower than the fastest dvdd.
LIBERTY                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.55

# Timing repair
# The tree is repaired in POST_CTS_TCL with the SDC sourced again,
# which SDC_FILE no longer names by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(HAYLET_FLOW)/post_cts.tcl
export HAYLET_SDC         = $(HAYLET_FLOW)/constraint.sdc
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Machine
export NUM_CORES          = 2
export OR_SEED            = 1
