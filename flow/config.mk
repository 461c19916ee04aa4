# vepod_ctrl through the stock OpenROAD flow scripts (ORFS) for asap7. benches/flow/flow.py runs
# `make -C $(FLOW_HOME)` with DESIGN_CONFIG set to this file, FLOW_ROOT to the project's root and
# WORK_HOME to its run folder; nothing here is a general script.
#
# Corners: synthesis at the kit's slow Liberty (CORNER = WC: SS, 0.63 V, 100 C). Placement,
# clock-tree and timing repair see both corners at once (CORNERS = slow fast, the WC and BC NLDM
# lists), because the stock flow otherwise repairs one corner only. The flow's make lvs is not
# run: it fails as installed on this machine.
export PLATFORM            = asap7
export DESIGN_NAME         = vepod_ctrl
export DESIGN_NICKNAME     = vepod_ctrl

export SYNTH_HDL_FRONTEND  = slang
# The kit's adder map turns every increment into a ripple chain of half adders (a 16-bit
# counter is 16 stages, 450 ps at the slow corner); without it Yosys maps adders to generic
# gates with a log-depth carry and ABC optimises them for delay with the rest of the logic.
export ADDER_MAP_FILE      =
export VERILOG_FILES       = $(sort $(wildcard $(FLOW_ROOT)/rtl/*.sv))
export SDC_FILE            = $(FLOW_ROOT)/flow/vepod_ctrl.sdc
# The SDC is sourced again after the clock tree (post_cts.tcl); the flow unsets SDC_FILE by then.
export VEPOD_SDC           = $(FLOW_ROOT)/flow/vepod_ctrl.sdc

export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# Floorplan: about 3,400 flip-flops and 32,000 cells in all. At 45 % of the core in cells and a
# placement density of 0.60 the detailed router left 10,400 violations after its first pass
# (most on M2, at the cells' pins) and took 20 minutes on 4 threads for each pass; 35 % and 0.50
# spread the pins for it.
export CORE_UTILIZATION    = 35
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.50

# Timing repair: 20 ps of setup and hold margin at both corners, since the flow repairs on
# placement and global-route estimates and the bench times the routed, extracted layout; the
# margin also leaves the repair after global routing little to do (it cost 28 CPU minutes when
# the clock-tree step ended with setup misses).
export HOLD_SLACK_MARGIN   = 20
export SETUP_SLACK_MARGIN  = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL        = $(FLOW_ROOT)/flow/post_cts.tcl
export SKIP_LAST_GASP      = 1
