# firmlock_logic through the stock ORFS flow on ihp-sg13g2 (flow/run.sh sets WORK_HOME under build/)
FIRMLOCK_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
FIRMLOCK_ROOT := $(abspath $(FIRMLOCK_FLOW)/..)

export DESIGN_NAME     = firmlock_logic
export DESIGN_NICKNAME = firmlock_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(FIRMLOCK_ROOT)/rtl/*.sv))
export SDC_FILE      = $(FIRMLOCK_FLOW)/constraint.sdc
# the sdc again after the tree (post_cts.tcl); SDC_FILE is unset by then
export FIRMLOCK_SDC  = $(FIRMLOCK_FLOW)/constraint.sdc

# both corners repaired and reported; the typical library maps
export CORNERS = slow fast
export OR_SEED = 7
export SYNTH_ARGS = -noabc
# abc maps for REF: div clocks only a 10-bit counter
export ABC_CLOCK_PERIOD_IN_PS ?= 10000
# area mapping: 10% fewer cells than speed's, whose buffers the flow removes anyway
export ABC_AREA = 1

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
# the power ring sits 17.5 um inside the core edge
export CORE_MARGIN = 20

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
# the filter's path from the code misses by about 6 ns (doc/failures.md): repair the worst 5%
# of endpoints, not every one, so the run ends
export TNS_END_PERCENT    = 5
# the repair after global routing ran over 1000 passes at an unchanged worst slack (-7.59 ns) in
# a run of 2026-12-23 from 05:36: skipped, so the flow ends; the repair after the tree stays
export SKIP_INCREMENTAL_REPAIR = 1
# a bounded detailed route (iterations 0 to 3), so that the flow ends within CI: its first pass
# left 9500 violations, mostly Metal2 shorts and spacing, at 35% as at 45%, and each pass took 6
# to 10 minutes on 4 cores (run of 2026-12-23 from 06:35); what it leaves is counted
export DETAILED_ROUTE_END_ITERATION = 3
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# liberty fanout limit of 8 on the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FIRMLOCK_FLOW)/post_cts.tcl

# tracks on the cells' grid
export MAKE_TRACKS   = $(FIRMLOCK_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(FIRMLOCK_FLOW)/fastroute.tcl

# decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
# read_slang for the systemverilog (built into yosys)
export SYNTH_HDL_FRONTEND = slang
