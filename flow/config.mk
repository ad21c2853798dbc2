# ------------------------------------------------------------------------------------------
# config.mk  ORFS design configuration of marten_seq
# ------------------------------------------------------------------------------------------

export DESIGN_NAME     = marten_seq
export DESIGN_NICKNAME = marten_seq
export PLATFORM        = ihp-sg13g2

# --- sources -------------------------------------------------------------------------------
export VERILOG_FILES      = $(MARTEN_ROOT)/rtl/marten_seq.sv
export SDC_FILE           = $(MARTEN_FLOW)/marten_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# --- corners -------------------------------------------------------------------------------
# The stock flow repairs only its one library unless both are named.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# --- floorplan and placement ---------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# --- routing -------------------------------------------------------------------------------
# The platform's tracks miss the cell grid; these follow it.
export MAKE_TRACKS   = $(MARTEN_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(MARTEN_FLOW)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
