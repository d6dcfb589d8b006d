#!/bin/sh
# The logic's flow (command bench "flow"): rotrak_ctrl (rtl/*.sv) through the kit's stock OpenROAD
# flow (ORFS in $FLOW_HOME, platform asap7) with flow/config.mk and flow/rotrak_ctrl.sdc, from
# synthesis to the final GDS, then:
#   - the routed block timed at each library corner alone (flow/sta.tcl on 6_final.odb with the
#     flow's extracted 6_final.spef): setup at the slow corner (the platform's WC lists), hold at
#     the fast one (BC), each with the SDC's 5 % derate;
#   - the routed layout's design-rule markers: the detailed router's count after its last pass and
#     its antenna check's violating nets and pins (5_2_route.json). The kit's KLayout deck (ORFS's
#     make drc) is not run here: on this block it spent 149 s on one front-end rule of its 561
#     lines and had not passed its gate rules after 8 minutes (docs/failures/flow-klayout-drc-cost.md);
#     make flow-drc runs it, recorded, not in CI;
# and prints setup_slack_ps, hold_slack_ps, drc_violations, and the block's figures cells,
# area_um2, utilisation_pct, flip_flops, flow_minutes; writes flow_report.json (the datasheet's
# flow figures) and the ORFS tree under $SIGNOFF_DIR/orfs (never committed). FLOW_THREADS sets
# the flow's threads (default 2: the CI's cost, README "Cost"). Exits non-zero when a step fails,
# a report is missing or a figure cannot be read. Run from the project's root.
set -eu
root=$(pwd)
out="${SIGNOFF_DIR:-$root/build/flow}"
case "$out" in /*) ;; *) out="$root/$out" ;; esac
mkdir -p "$out"
threads="${FLOW_THREADS:-2}"
: "${FLOW_HOME:?FLOW_HOME not set}"
command -v openroad >/dev/null || { echo "flow: openroad not found"; exit 1; }
command -v yosys >/dev/null || { echo "flow: yosys not found"; exit 1; }
command -v klayout >/dev/null || { echo "flow: klayout not found (ORFS merges the GDS with it)"; exit 1; }
t0=$(date +%s)
lib="$FLOW_HOME/platforms/asap7/lib/NLDM"
export ROTRAK_ROOT="$root" FLOW_SDC="$root/flow/rotrak_ctrl.sdc" FLOW_CORE_SDC="$out/core_loads.sdc"
python3 flow/core_loads.py circuits "$lib/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz" "$FLOW_CORE_SDC"
orfs() {
  TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out/orfs" NUM_CORES="$threads" "$@"
}
if ! orfs > "$out/flow.log" 2>&1; then tail -n 40 "$out/flow.log"; echo "flow: ORFS failed"; exit 1; fi
res="$out/orfs/results/asap7/rotrak_ctrl/base"
logs="$out/orfs/logs/asap7/rotrak_ctrl/base"
for f in "$res/6_final.odb" "$res/6_final.spef" "$res/6_final.gds" "$logs/6_report.json" "$logs/5_2_route.json"; do
  test -s "$f" || { echo "flow: missing $f"; exit 1; }
done
# each corner alone: the Liberty lists as the platform gives them (gzipped files read as they are)
sta() {
  STA_ODB="$res/6_final.odb" STA_SPEF="$res/6_final.spef" STA_LIBS="$2" STA_OUT="$out/sta_$1.rpt" \
    openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" > "$out/sta_$1.log" 2>&1 \
    || { cat "$out/sta_$1.log"; echo "flow: sta at $1 failed"; exit 1; }
}
libs() { make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/orfs" "print-$1" | sed -n "s/^$1: //p"; }
slow=$(libs WC_NLDM_LIB_FILES); fast=$(libs BC_NLDM_LIB_FILES)
test -n "$slow" && test -n "$fast" || { echo "flow: no Liberty lists from the platform"; exit 1; }
sta slow "$slow"
sta fast "$fast"
python3 flow/report.py "$out" "$t0"
