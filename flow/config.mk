# ---------------------------------------------------------------------------
# config.mk : sequencer settings for the stock OpenROAD flow
# ---------------------------------------------------------------------------

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(ESPHAL_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(ESPHAL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# -- corners -----------------------------------------------------------------
# The flow repairs slow and fast together. The typical corner is loaded for
# the power estimate only.
export CORNERS            = slow fast typ

# -- floorplan and placement ---------------------------------------------------
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export TNS_END_PERCENT    = 100

# -- clock tree ------------------------------------------------------------------
# The kit's Liberty limits fanout to 8, and the tree is bound by it too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# -- repair margins, ns ------------------------------------------------------
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.2

# -- routing -----------------------------------------------------------------
# Tracks on the cells' own grid, which the platform's tracks miss.
export MAKE_TRACKS        = $(ESPHAL_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL      = $(ESPHAL_ROOT)/flow/fastroute.tcl

# Fillers only, without the platform's decap cells.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# -- figures -----------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(ESPHAL_ROOT)/flow/figures.tcl
