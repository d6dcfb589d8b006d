#!/bin/sh
# Logic bench runner (signoff command bench "logic"): lists the RTL's registers and outputs with
# Yosys (benches/logic/xregs.sh, for the power-up reset test), compiles the RTL with the
# SystemVerilog bench and the core's behavioural stand-in under Icarus 13 (-g2012), runs it, and
# prints its lines ("case ...") and the figures "failures = N", "cases = M", which
# benches/logic/check_cases.py makes from them against the named list benches/logic/cases.txt (a
# listed scenario that did not run counts as a failure). Exits non-zero when the register list,
# compilation or simulation fails, or the run's lines cannot be judged (no counts line, a garbled
# line); a failing or missing scenario is reported by the failures figure.
# Run from the project's root; works in $SIGNOFF_DIR (else build/logic-bench).
set -u
out="${SIGNOFF_DIR:-build/logic-bench}"
mkdir -p "$out"
# the power-up reset test's list of registers and outputs (from the RTL, by Yosys)
sh benches/logic/xregs.sh "$out/xregs.svh" || { echo "logic bench: register list failed"; exit 1; }
if ! iverilog -g2012 -Wall -Wno-timescale -I "$out" -o "$out/tb_rotrak.vvp" -s tb_rotrak \
      rtl/*.sv benches/logic/core_standin.sv benches/logic/tb_rotrak.sv > "$out/compile.log" 2>&1; then
  cat "$out/compile.log"
  echo "logic bench: compilation failed"
  exit 1
fi
vvp -n "$out/tb_rotrak.vvp" > "$out/sim.log" 2>&1
rc=$?
if [ "$rc" -ne 0 ]; then
  cat "$out/sim.log"
  echo "logic bench: simulation failed (exit $rc)"
  exit 1
fi
# the run's lines, then the figures (the scenarios that ran against the named list); the checker
# prints no figure when it exits non-zero
if ! .venv/bin/python benches/logic/check_cases.py benches/logic/cases.txt "$out/sim.log"; then
  echo "logic bench: the run's scenarios could not be judged"
  exit 1
fi
exit 0
