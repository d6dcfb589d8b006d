# lock detection: a loop whose comparisons stop was counted into lock by flags left at 0

**Find.** The lock-sense flops (circuits/lock_sense.sp) are never reset or cleared: when no
comparison takes place (no `sel`: the divider stalled, injection off; or a sense that no longer
clocks), `ld_up` and `ld_dn` keep their last levels. rtl/rotrak_lockdet.sv counted a cycle as good
when both flags were 0, so flags left at 0 gave 32 good cycles and a lock flag, and kept it. The
specification's row logic_cases names that scenario ("a loop whose comparisons stop (divider
stalled, injection off, lock-sense flags stuck) never claiming or keeping lock"); the logic bench
did not run it.

**Cause.** Nothing told the logic that a comparison had been made: a flag at 0 means "no error
seen", also when nothing was looked at. Clearing the flags at each window would not help (flags
cleared to 0 read as good).

**Fix.**
- lock_sense gains a third output, `ld_cmp` (after `ld_dn`), the comparison sign: a 9-device TSPC
  toggle (the flags' flop with d = its own stage-3 node) on the UP channel's clock `cku`, an output
  inverter and a 300 nm keeper as on the flags (13 devices; stage 2's nmos and stage 3 at 2 fins,
  docs/failures/lock-sense-real-edges.md, the rest 1 fin). It changes level once in
  every window in which the UP channel clocked, so a sense that never clocks never changes it. On
  cku alone: a window with up but no dn sets `ld_up` (bad anyway), one with no up leaves `ld_cmp`
  still (bad). rotrak_core passes it out after `ld_dn` with its {cwire}; coredeck loads it with
  1 fF as the other logic inputs.
- rotrak_lockdet takes `ld_cmp` through a third two-flop synchroniser and keeps its value of the
  cycle before: a cycle is good only when both flags are 0 and the synchronised sign changed; any
  other cycle is bad (loss of lock as defined: 4 bad cycles in a row).
- The model's PFD (model/pfd.va) toggles `ld_cmp` on its lock-sense sampling clock, and
  model/rotrak_cosim.v passes it to the logic (din grows to 16 bits).

**Checks.**
- Logic bench (benches/logic/), scenarios 28 to 30 (stopped_comparisons_divider_stalled,
  ..._injection_off, ..._flags_stuck_0): from lock the stop drops the flag within 10 cycles (6 to 7
  in the run) and sets lol, no relock in 400 stopped cycles, and from a cold start stopped at the
  release no lock flag in 600 cycles; lock comes back once the comparisons go on. With the detector
  of before, all three fail (benches/logic/README.md, "What this bench does not show", gives the
  command). Run: `signoff sim signoff/rotrak.toml logic --corner tt --out build/lg-lock`,
  2026-12-21 20:08 UTC: failures = 0, cases = 30.
- Block bench (benches/blocks/lock_sense.py): `ld_cmp` must change in every window of every run
  and hold between windows and through the hold run's idle stretches with sel low (outd toggling,
  a reference pulse): docs/failures/lock-sense-real-edges.md has the runs.

**Cost.** lock_sense 47 -> 60 devices, the core 434 -> 447 (+3.0 % per time point in every
whole-core deck: loop, acq, presets; not measured as a run time).
