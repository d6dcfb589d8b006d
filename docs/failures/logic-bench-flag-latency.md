# logic bench: a wait for the lock flag right after a mode change returned at once

**Seen** (`sh benches/logic/run.sh`, logic bench, no corner, 2026-12-19): the mode-change
scenarios reported a lock flag "0 cycles" after the write and a set-up step saw no second
calibration; "start from RUN" and "use_stored without valid codes" checked a state that was
still the old one.

**Cause.** The bench waited for `locked` = 1 just after the write, while the flag was still up from
the old mode: it falls 3 cycles after a write that leaves RUN (sequencer 1 cycle, registered
`inj_en` 1, detector 1). The logic behaved as designed; the bench read it too early.

**Fix.** The bench waits (at most 8 cycles) for the flag to fall before it waits for the new lock.
The 3-cycle fall is written in docs/registers.md ("Sequencer states") for the model, whose
mode-change figure runs from the write to the flag in the new mode.
