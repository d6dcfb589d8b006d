# rc_cal: the supply-current deck and the block deck drove ref from an ideal source

**On main** since 2026-12-22 (second stop): these decks came back from branch i23-bench (docs/failures/issue23-main-cut.md, "Brought back").

**What was wrong.** Two of rc_cal's decks put an ideal pulse on the cell's ref input: the supply
current deck (benches/lib/rccal.py, supply_current, whose en = 0 figures the filter bench
prints) and the block deck benches/blocks/rc_cal.sp. In the core rc_cal takes refbuf's side
branch refs, behind the pin that the clock buffer drives through its output resistance, as the
SAR's own decks already had it. The block deck also held en high from t = 0, which leaves the
output latch without a defined state in its operating point (rc-cal-latch-power-up.md). Found by
reading the decks (the review of main at 96f7e64, "Block benches with an ideal clock source on
ref").

**Fix.** Both decks drive ref as the SAR's decks do (rccal.ref_drive): the source through the
kit clock buffer's (BUFx4f) output resistance, measured at the corner (benches/lib/bitdrive.py),
onto the pin with its wire, then refbuf, rc_cal on refs. In the supply-current deck refbuf has a
supply of its own, so that i(Vdd) stays rc_cal's. The block deck, a plain ngspice deck, reads
the resistances from refdrv.sp in its scratch folder, which `python -m benches.lib.rccal refdrv
SCRATCH` writes from that folder's header.sp (a missing file stops ngspice with exit code 1);
its en starts low and rises at 0.1 ns through the bit driver's resistance, the reference's edges
at 6, 10 and 14 ns as in the SAR's decks.

**Figures** (2026-12-22, tt).
- Filter bench, `signoff sim signoff/rotrak.toml filter --corner tt`: rc_cal_off_static_na
  35.74 and rc_cal_off_running_ua 0.0679 on 96f7e64 (build/filter-tt-before); 35.75 and 0.0660
  with the change (build/filter-tt-a1; that run also has the latch's reset NSR, so the two
  changes are not separated). ss, ss_cold, ff with the change: 219.62 / 0.3594, 11.76 / 0.0201,
  21.99 / 0.0429; ff on 96f7e64 (the same command in an archive of that commit,
  build/filter-ff-before): 21.99 / 0.0449.
- Block deck at code 12 (tt header from that filter run): qv 0.700 V both; at the deciding edge
  vc 0.35447 V, vt 0.35357 V before, vc 0.35397 V, vt 0.35551 V after (the SAR's step at code 12
  in the filter bench: replica 0.3540 V, threshold 0.3555 V); vcs 0.49 mV before, 0.53 mV after;
  the clock buffer 715.8 ohm, the bit driver 1386.1 ohm.
