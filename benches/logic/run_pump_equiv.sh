#!/bin/sh
# The serial pump-code datapath (rtl/rotrak_pump.sv) against the single-cycle one it replaced
# (benches/logic/tb_pump_equiv.sv): Verilator 5 build and run. Prints the bench's lines ("vectors
# = N", "mismatches = M"); exits non-zero when the build or the run fails, a counts line is
# missing, or a mismatch is seen. Run from the project's root; works in $1 (else
# build/pump-equiv). Not a signoff bench: it shows that the change of datapath kept every code.
set -u
out="${1:-build/pump-equiv}"
mkdir -p "$out"
if ! verilator --binary --timing -j 1 -Wno-fatal -Wno-lint -Wno-style --top-module tb_pump_equiv \
      -Mdir "$out/obj" rtl/rotrak_pump.sv benches/logic/tb_pump_equiv.sv > "$out/build.log" 2>&1; then
  cat "$out/build.log"
  echo "pump equivalence: build failed"
  exit 1
fi
"$out/obj/Vtb_pump_equiv" > "$out/sim.log" 2>&1
rc=$?
cat "$out/sim.log"
if [ "$rc" -ne 0 ]; then
  echo "pump equivalence: simulation failed (exit $rc)"
  exit 1
fi
grep -Eq '^vectors = [1-9][0-9]*$' "$out/sim.log" || { echo "pump equivalence: no vectors line"; exit 1; }
grep -Eq '^mismatches = 0$' "$out/sim.log" || { echo "pump equivalence: mismatches"; exit 1; }
exit 0
