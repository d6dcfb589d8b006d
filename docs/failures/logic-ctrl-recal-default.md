# logic: the automatic recalibration was lost by a plain CTRL write

**Seen** (`sh benches/logic/run.sh`, logic bench, no corner, 2026-12-19): the scenario "loss of
lock, automatic recalibration" held a phase error for 800 cycles after the loss and the
sequencer never left RUN (trim runs 1, no recalibration), although CTRL bit 4 (`auto_recal`)
had reset value 1.

**Cause.** The scenario (like any driver) started with one write CTRL = `enable` (0x01), which
writes every CTRL field, so `auto_recal` became 0. A field whose useful value is 1 cannot keep
its reset value through the one-write cold start that the register map prescribes.

**Fix.** Bit 4 is now `no_recal`, reset 0: 0 recalibrates when no relock comes within 512 cycles
of a loss, 1 only waits. Rerun: recalibration 513 cycles after the loss, then lock; with
`no_recal` = 1, 700 bad cycles leave the sequencer in RUN and it relocks when the error goes
(`signoff sim signoff/rotrak.toml logic --corner tt --out build/logic`, 2026-12-19).
The register map on docs/registers.md changed accordingly (before 14:00 UTC).
