# logic: code outputs took a one-cycle detour at each commit

**Seen** (`sh benches/logic/run.sh`, logic bench, no corner, 2026-12-19), after a monitor was
added that checks, every cycle, that `band`/`icp` equal the active mode's stored codes in PRESET
and RUN and that `rtrim` equals the stored trim outside TRIM: 21 of 26 scenarios failed, each with
1 to 3 such cycles (all other checks passed).

**Cause.** The sequencer raised its commit strobes as flops, one cycle after it left TRIM and
CALC, so the stored codes changed one cycle after the state; the code outputs (flops loaded
from the state's decode) then showed the old stored codes for one cycle between the trial values
and the new ones: `rtrim` went back to its previous (or reset) value for 4 ns at the start of the
band search, and `band`/`icp` to the previous codes in PRESET's first cycle. The filter is forced
and injection is off in both cases, so the loop would not have seen it, but a code that moves
for no reason is what "nothing half-set" rules out.

**Fix.** The commit strobes and values are now combinational from the sequencer's state, so the
stored codes change at the edge that leaves TRIM and CALC. Rerun: failures = 0, cases = 26
(`signoff sim signoff/rotrak.toml logic --corner tt --out build/logic`, 2026-12-19).
