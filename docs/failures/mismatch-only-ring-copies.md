# mismatch bench: --only with the ring's cells stopped before its first slice

**On main** since 2026-12-22 (second stop): the bench's fix came back from branch i23-pump with its design options (docs/failures/issue23-main-cut.md, "Brought back").

**What failed.** `MISMATCH_DESIGN_OPTIONS="--only inj_mux,starved_inv,cap_bank,ring_slice_a,ring_slice_l"
signoff sim signoff/rotrak.toml mismatch --corner tt --out build/mm-before-ring` (2026-12-22,
07:41 to 08:06 UTC) ran the presets and stopped at the calibration's first slice: "no
subcircuit cap_bank_m1, cap_bank_m2, ..., starved_inv_m4".

**Cause.** run_seed turned each ring cell of --only into the names of its copies (CELL_m1 ..),
but mismatch_netlist takes the names as they stand in the text and makes the copies itself (a
cell's name covers all its copies). The option had been run with cpump only, which has no copies.

**Fix.** run_seed passes the cells' own names (benches/mismatch.py); a test
(tests/test_mismatch.py, test_only_ring_cells_reach_every_copy) draws with the ring's three
cells and checks that every copy in both rings, and nothing else, is shifted. It fails on the
code before the fix. The sign-off run passes no --only and was not touched by the bug.
