# ============================================================================
# config.mk   ORFS configuration of the Akavco test logic
# ============================================================================

export DESIGN_NAME     = akavco_test
export DESIGN_NICKNAME = akavco_test
export PLATFORM        = ihp-sg13g2

# ----------------------------------------------------------------------------
# Sources and constraints
# ----------------------------------------------------------------------------

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/akavco_test.sv
export SDC_FILE      = $(DESIGN_DIR)/akavco_test.sdc

# slang reads the SystemVerilog in full, as a simulator does. ABC maps
# against the faster clock, where the platform would take the first period
# in the SDC.
export SYNTH_HDL_FRONTEND     = slang
export ABC_CLOCK_PERIOD_IN_PS = 14000

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

# The PDK's own views are read, not the platform's older copies, so that the
# flow times the cells as the kit does.
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL     = $(DESIGN_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------

# Liberty limits every pin to a fanout of 8, clock nets included, so each
# leaf buffer drives at most 8 registers and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Hold is repaired with 0.1 ns in hand, because the flow times both corners in
# one session and the finished block is judged one corner at a time.
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------

# Decap cells are left out of the fill, as the ihp-sg13g2 section of the
# sign-off tool's closing notes advises.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
