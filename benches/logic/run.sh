#!/bin/sh
# Logic bench runner (signoff command bench "logic"): lists the RTL's registers and outputs with
# Yosys (benches/logic/xregs.sh, for the power-up reset test), compiles the RTL with the
# SystemVerilog bench and the core's behavioural stand-in under Icarus 13 (-g2012) and runs it,
# while benches/logic/syncs.py checks the synchronisers on the netlist of Yosys's synthesis beside
# it (scenario synchronisers_in_netlist); then benches/logic/check_cases.py makes the figures
# "failures = N", "cases = M" from the lines of both ("case ...", "check ...") against the named
# list benches/logic/cases.txt (a listed scenario that did not run counts as a failure). Exits
# non-zero when the register list, compilation, simulation or the synchroniser check fails to
# run, or the run's lines cannot be judged (no counts line, a garbled line); a failing or missing
# scenario is reported by the failures figure.
# Run from the project's root; works in $SIGNOFF_DIR (else build/logic-bench).
set -u
out="${SIGNOFF_DIR:-build/logic-bench}"
mkdir -p "$out"
# the structural check of the synchronisers on the synthesised netlist (Yosys), in the background
# while the simulation runs; its line (scenario synchronisers_in_netlist) goes to check_cases.py
.venv/bin/python benches/logic/syncs.py "$out" > "$out/syncs.log" 2>&1 &
spid=$!
# fail: wait for the check (it ends by itself, Yosys under a time-out), then stop with the message
fail() { wait "$spid"; echo "$1"; exit 1; }
# the power-up reset test's list of registers and outputs (from the RTL, by Yosys)
sh benches/logic/xregs.sh "$out/xregs.svh" || fail "logic bench: register list failed"
if ! iverilog -g2012 -Wall -Wno-timescale -I "$out" -o "$out/tb_rotrak.vvp" -s tb_rotrak \
      rtl/*.sv benches/logic/core_standin.sv benches/logic/tb_rotrak.sv > "$out/compile.log" 2>&1; then
  cat "$out/compile.log"
  fail "logic bench: compilation failed"
fi
vvp -n "$out/tb_rotrak.vvp" > "$out/sim.log" 2>&1
rc=$?
if [ "$rc" -ne 0 ]; then
  cat "$out/sim.log"
  fail "logic bench: simulation failed (exit $rc)"
fi
if ! wait "$spid"; then
  cat "$out/syncs.log"
  echo "logic bench: the synchroniser check failed to run"
  exit 1
fi
# the run's lines, then the figures (the scenarios that ran against the named list); the checker
# prints no figure when it exits non-zero
if ! .venv/bin/python benches/logic/check_cases.py benches/logic/cases.txt "$out/sim.log" "$out/syncs.log"; then
  echo "logic bench: the run's scenarios could not be judged"
  exit 1
fi
exit 0
