# ----------------------------------------------------------------------------
# flow/config.mk: stock OpenROAD flow settings for nosh_logic on ihp-sg13g2
# ----------------------------------------------------------------------------
# Paths come from flow/run.sh (NOSH_ROOT, NOSH_FLOW); the work folder is WORK_HOME.
export DESIGN_NAME     = nosh_logic
export DESIGN_NICKNAME = nosh_logic
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(NOSH_ROOT)/rtl/nosh_counter.sv $(NOSH_ROOT)/rtl/nosh_accum.sv $(NOSH_ROOT)/rtl/nosh_logic.sv
export SDC_FILE      = $(NOSH_FLOW)/constraint.sdc
export NOSH_SDC      = $(NOSH_FLOW)/constraint.sdc

# Repair and sign-off at both Liberty corners (slow 1.08 V 125 C, fast 1.32 V -40 C).
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Area-mapped synthesis and 35 % utilisation: 8.5 min against 14.5 for speed mapping at 45 %, 16 % less area
# (design notes, Logic).
export ABC_AREA         = 1
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.65

# Liberty's fanout limit of 8 binds the tree: leaves of 8 at most, buffers every 100 um at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NOSH_FLOW)/post_cts.tcl

# The cells' grid: track pitches 0.48 (x) and 0.42 (y) on Metal1..Metal5, layer adjustment 0.3.
export MAKE_TRACKS   = $(NOSH_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(NOSH_FLOW)/fastroute.tcl

# Fill without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
