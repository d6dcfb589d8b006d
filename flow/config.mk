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

# Floorplan: about 4200 instances, 490 um^2 of cells in the first trial. 45 % utilisation leaves
# the router room (ASAP7's detailed routing is the flow's longest step: 757 violations in the
# first pass at 50 % and density 0.6); density 0.55 spreads the cells a little further.
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY    = 0.55
