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

## The reasons at length

Moved from the comments of circuits/rc_cal.sp, which now gives each size's reason in a line or two.
The figures are those of the runs above (2026-12-19) unless said; the filter's optima they are set
against were found with the plain three-pole fit that the filter bench used until 2026-12-20
(docs/failures/filter-three-pole-fit-bias.md).

- Devices: 34 transistors (5 switches, head, 3 discharge, divider foot, 12 comparator, 4
  inverters, 8 latch); 35 since the latch's reset NSR (docs/failures/rc-cal-latch-power-up.md).
- Resistor: the design boundary code 12.5 is tau = 2.885 ns at k = 1.01. The array at the vdd end:
  the switches' channel capacitance then charges through little resistance (it delays the start by
  a few ps instead of slowing tau) and leaves c's node alone.
- Switches NQR pmos_slvt nfin=52: on-resistance 7.1 k fin / 52 = 137 ohm at the array's node
  voltage (about vdd - 0.08 V) at tt, 0.30 % of the resistor, the same or lower share than in the
  filter's arrays (0.64 % R1, 0.74 % R2). nfin=26 in the first cut; 52 halves the on-resistance;
  its effect alone was not measured.
- CTH = CR: the comparator's kick-back at the clock edge is about 8 mV on vth, settled again by the
  next edge to the same level each cycle.
- Threshold divider 2 x 50 k (7 uA while en), foot NTF nmos_slvt nfin=16: at the decision vth sits
  at 0.5074 to 0.5078 of vdd over the four corners (the foot's resistance and the kick-back; the
  ratio's spread is what counts, 0.05 % of vdd, 0.07 code). Thevenin 25 k with CTH: 1.45 ns; with
  en, vth falls from vdd and is within 1.4 mV of its level two cycles later, where the SAR's first
  decision (code 16) is 3.7 codes or more from the boundary at every corner.
- Head NPH pmos_lvt nfin=32: 222 ohm at tt, 334 ohm at ss (docs/failures/rc-cal-head-leak.md for
  the slvt head's leak).
- Discharge: RDL-CDL is 500 ps; the latch decides in about 25 ps, so the discharge starting some
  200 ps after the rising edge cannot reach it before it has decided; NDS (gate ref itself) ends
  the discharge at the falling edge, when NPH turns on, so the charge starts on ref's own edge.
  c is back at 0.5 mV (tt), 1.4 mV (ss), 0.9 mV (ss_cold), 0.2 mV (ff) above vss when the charge
  starts.
- Input pair: its size is set by mismatch, not by any corner (the seeds above). The larger pair
  lengthened the replica by about 1 % (its gate on c), taken out by CR; the corners moved with tt
  to within 0.1 code.
- Output inverters: the first cut drove a NAND2 set-reset latch straight from oa, ob
  (docs/failures/rc-cal-latch-hysteresis.md: -6.9 / +5.6 mV at tt); with the inverters the DC
  offset is within 0.02 mV whatever q was.
