# ----------------------------------------------------------------------------
# config.mk : ORFS settings for the wake sequencer
# ----------------------------------------------------------------------------

WAKE_SEQ_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ------------------------------------------------------------------ design --

export DESIGN_NAME        = wake_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(WAKE_SEQ_FLOW)/../rtl/wake_seq.sv)
export SDC_FILE           = $(WAKE_SEQ_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------- corners --

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired 0.1 ns past zero, to cover the gap between the flow's
# multi-corner session and sign-off's one corner at a time.
export HOLD_SLACK_MARGIN = 0.1

# --------------------------------------------------------------- floorplan --

# The cells take under 1000 um2, but the platform's power grid refuses a core
# narrower than about 54 um, where its TopMetal1 straps (offset 13.6 um) do not
# fit. A 60 um core inside the 17.5 um margin for the ring leaves the counters
# room to grow.
export DIE_AREA      = 0 0 95 95
export CORE_AREA     = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.60
export MAKE_TRACKS   = $(WAKE_SEQ_FLOW)/make_tracks.tcl

# --------------------------------------------------------------------- cts --

# Liberty's fanout limit of 8 binds the clock tree too, so no leaf takes more
# than 8 sinks. The buffer distance matters only at the root, and in a core
# this small it leaves the root as a single buffer.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired in post_cts.tcl, after the SDC has been read again on the
# built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WAKE_SEQ_FLOW)/post_cts.tcl
export WAKE_SEQ_SDC          := $(SDC_FILE)

# ------------------------------------------------------------------- route --

# The detailed router stops after 20 passes (the flow's default is 64), so a
# route that does not converge ends with its violations counted.
export FASTROUTE_TCL                = $(WAKE_SEQ_FLOW)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 20

# Fillers only, without the platform's decap cells, because the flow places
# them after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------ report --

export POST_FINAL_REPORT_TCL = $(WAKE_SEQ_FLOW)/final_report.tcl
