# flow: the kit's KLayout rule deck is too slow for the CI

**Seen.** ORFS's `make drc` (the asap7 platform's KLayout deck, asap7.lydrc, 561 lines, deep mode,
threads(8)) on rotrak_ctrl's final GDS (build/flow-t1, 2026-12-22 22:24 to 22:33 UTC): line 186
(GATE.S.2, a `not_interacting` on the sized gate layer) took 149 s and found nothing; after about
eight minutes the deck was still in its gate rules (line 187) at one core busy, and the run was
stopped there. The routing itself took 4 min 12 s and the whole flow 7 min 12 s.

**Cause.** The deck's front-end rules (FIN, GATE, ACTIVE) run flat over every standard cell's
device layers: nothing that the router draws, and the kit's cells as the library gives them.

**Fix.** The flow bench's drc_violations is the detailed router's marker count after its last
pass plus its antenna check's violating nets and pins (both from the flow's 5_2_route.json), which
covers the layers that the flow draws (M1 to M7 and their vias). The KLayout deck is not in CI; a
full run of it on the flow's GDS is `make flow-drc` (recorded, not in CI). Not run to its end yet.
