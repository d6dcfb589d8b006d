# rotrak_ctrl through the kit's stock OpenROAD flow (ORFS, platform asap7). Read by flow/run.sh,
# which sets ROTRAK_ROOT (the project's root), FLOW_SDC (the constraints) and NUM_CORES.
export PLATFORM     = asap7
export DESIGN_NAME  = rotrak_ctrl
export DESIGN_NICKNAME = rotrak_ctrl
export VERILOG_FILES = $(sort $(wildcard $(ROTRAK_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE     = $(FLOW_SDC)

# Synthesis maps on the slow library (the flow's default is the fast one); timing repair and the
# reports see both: the slow corner for setup, the fast one for hold (signoff help closing).
export CORNER       = WC
export CORNERS      = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# Hold repaired to 20 ps above zero at the flow's own view (both corners in one session mixes
# their clock latencies a little; run.sh then judges each corner alone).
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# Floorplan: the issue's trial of the stock flow on rtl/ (50 % utilisation, density 0.6) placed
# 4183 instances, 489 um^2, and its detailed routing was its longest step (757 violations in the
# first pass). 45 % and density 0.55 leave the router more room: 713 in the first pass, 0 after
# the fourth, 4 min 12 s of the flow's 7 min 12 s (build/flow-t1, 2026-12-22 22:24 UTC; 4430
# cells, 505 um^2, 51 % after the repairs).
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY    = 0.55
