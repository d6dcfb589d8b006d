#!/bin/sh
# Logic bench runner (signoff command bench "logic"): lists the RTL's registers and outputs with
# Yosys (benches/logic/xregs.sh, for the power-up reset test), compiles the RTL with the
# SystemVerilog bench and the core's behavioural stand-in under Icarus 13 (-g2012), runs it, and
# prints its lines ("case ...", "failures = N", "cases = M"). Exits non-zero when the list,
# compilation or simulation fails or a counts line is missing; a failing scenario is reported by
# the failures figure.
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
cat "$out/sim.log"
if [ "$rc" -ne 0 ]; then
  echo "logic bench: simulation failed (exit $rc)"
  exit 1
fi
grep -Eq '^failures = [0-9]+$' "$out/sim.log" || { echo "logic bench: no failures line"; exit 1; }
grep -Eq '^cases = [0-9]+$' "$out/sim.log" || { echo "logic bench: no cases line"; exit 1; }
exit 0
