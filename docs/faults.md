## Logic: lockdet_bad_cycle_weight_one

Patch tests/faults/lockdet_bad_cycle_weight_one.patch, `fails = "spec:logic"` (row logic:
logic.failures = 0; the logic bench, `no_corners`, row at tt only).

The slip: in rtl/rotrak_lockdet.sv the leaky loss count adds 1 for a bad cycle
(`bucket <= bucket + 5'd1`) where it should add LOSS_BAD = 4, i.e. the count's step written as a
plain increment. The compare that ends lock (`bucket + LOSS_BAD >= LOSS_LEVEL`) and the leak of 1 a
good cycle are left as they are. The detector then misses loss of lock: at one bad cycle in two
the count goes 1, 0, 1, 0 ... and never reaches the level, and a held error or stopped comparisons
take 13 bad cycles, not 4, to drop the flag.

Caught by these named scenarios of the logic bench (each in its list of scenarios):

| scenario | clean | faulted |
|---|---|---|
| loss_of_lock_and_relock | pass: held error dropped the flag after 7 cycles | MISS: after 16 cycles (limit 10) |
| loss_of_lock_criterion | pass: one bad in two drops the flag (falls 1) | MISS: falls 0 |
| stopped_comparisons_divider_stalled | pass: flag dropped 7 cycles after the stop | MISS: 16 cycles (limit 10) |
| stopped_comparisons_injection_off | pass: 7 cycles | MISS: 16 cycles |
| stopped_comparisons_flags_stuck_0 | pass: 7 cycles | MISS: 16 cycles |
| loss_of_lock_one_bad_cycle_in_six | pass: leaky count up to 4, flag held | MISS on its premise: leaky count up to 1 (the flag held) |

Every other scenario passes in the faulted copy (cases = 34, every listed scenario ran once), so
the bench runs to its figures and the row misses on failures alone.

Figures (row logic at tt, the row's only corner):

- Clean, 2026-12-22 22:06 UTC, tree at 6052087: `signoff sim signoff/rotrak.toml logic --corner tt
  --out build/lf-clean`: failures = 0, cases = 34 (row logic met, row logic_cases met); 3.2 s.
- Faulted, 2026-12-22 22:07 UTC, a clone of the tree at 07ae41a with the patch applied (`patch
  -p1 < tests/faults/lockdet_bad_cycle_weight_one.patch`, `../shared` copied beside it): `signoff
  sim signoff/rotrak.toml logic --corner tt --out build/f-tt`: failures = 6, cases = 34 (row logic
  missed: 6 cases, at most 0; row logic_cases met); 2.8 s. The patch's first lines say it is a
  deliberate test bug and name the slip; `patch` takes them as leading garbage.

The planted bugs of the logic bench's own test (tests/cases/logic_bugs/) include a loss count
that never leaks (caught by loss_of_lock_one_bad_cycle_in_six alone); this fault is the other
side of the same count, its bad cycle's weight, and is caught by six scenarios.
