# rc_cal: the runs behind the replica's sizes and its figures

Moved from the comments of circuits/rc_cal.sp (the circuit keeps the design and its reasons; the
runs are here). The failures these runs belong to: docs/failures/rc-cal-head-leak.md,
docs/failures/rc-cal-xnode-memory.md, docs/failures/rc-cal-latch-hysteresis.md and
docs/failures/rc-cal-idle-metastable.md.

**Tuning CR at tt** (the SAR boundary found by scaling CR until q flips at code 12; 60 fF was the
design value): 11.78 with 58.8 fF; 58.13 fF aimed it at 12.35, a little below the design centre
12.5, because the other corners sat about 0.3 code above their filters' optimum + 0.5, and gave
12.28; the larger input pair moved it back to 11.78, and 57.55 fF to 12.28 again.

**Input pair's size** (a scratch run of 12 fixed seeds: tt, DC inputs, 20 mV / sqrt(nfin) on every
comparator device): 7.5 mV rms with nfin=16 and 3.6 mV rms (0.7 code) with nfin=64.

**Figures (2026-12-19).**
- SAR boundary (the code, continuous, at which the decision flips; found by scaling CR at a fixed
  code, build/scratch scripts on the cell alone, the corners' headers as signoff writes them):
  tt 12.28, ss 2.12, ss_cold 2.37, ff 27.69; the filter's optimum + 0.5 (lpf bench figures)
  tt 12.49, ss 2.03, ss_cold 2.19, ff 27.90. So the replica sits -0.2, +0.1, +0.2, -0.2 code
  from the filter: under 0.5 % of the time constant at every corner.
- Comparator in the running replica: q flips where c is 0.41, 0.52, 0.70, 0.21 mV (tt, ss,
  ss_cold, ff) below vth at the middle of the deciding edge: 0.1 code of spread (a code is
  about 5 mV there). With DC inputs (build/scratch comparator test) the flip point is within
  0.02 mV after either decision. It decides (pa or pb up) about 25 ps after the edge at ss
  with 1 mV; the clock edge kicks c and vth down together by about 10 mV.
- Calibration codes and filter (`signoff sim signoff/rotrak.toml filter --corner CORNER --out
  build/filter`): tt 12 (0.138 %), ss 2 (1.243 %), ss_cold 2 (0.957 %), ff 27 (0.821 %), the
  same codes and errors before and after the tail gate NCE (runs of 2026-12-19); with
  `-D wire_ff=0.30`: tt 12 (1.097 %), ff 27 (0.507 %). The SAR takes 16 to 20 s of the bench
  (73 to 96 s in all).
- The SAR's codes in one transient with the code changed 50 ps after a rising edge every three
  cycles, as the sequencer does (build/scratch script; tt, ss, ff; ss_cold not run): every q
  after the second and after the third edge of each step equals the per-step runs' (tt 16, 8,
  12, 14, 13 -> 0, 1, 1, 0, 0), so one cycle after a code change q is already right.
- Supply (same runs, before the tail gate NCE): en = 0 with ref held low 45.7 nA (tt), 275 nA
  (ss), 13.8 nA (ss_cold), 28.6 nA (ff), leakage only; en = 0 with ref running 1.65, 1.72,
  1.31, 1.98 uA (the comparator's clock). With NCE (filter bench, rc_cal_off_static_na and
  rc_cal_off_running_ua, `signoff sim signoff/rotrak.toml filter --corner C`, 2026-12-19):
  35.7 / 219.6 / 11.8 / 22.0 nA held low and 0.068 / 0.361 / 0.022 / 0.045 uA running (tt,
  ss, ss_cold, ff): the idle latch no longer evaluates. en = 1 at tt (scratch run of
  rccal.supply_current): 7.0 uA with ref held low (the divider), 15.0 uA with ref running.
- Mismatch: 3.6 mV rms of comparator offset, 0.7 code rms of the calibrated code at tt; no row
  judges it.
