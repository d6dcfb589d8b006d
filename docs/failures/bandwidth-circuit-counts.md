# calibration: the bandwidth after trim on the circuit, off the model's and out of its window

**What failed.** The issue "Bandwidth after trim at ff, N = 24: 6.1 MHz on the circuit against 7
to 13 MHz, while the model reports 9.59" took each factor of alpha from the transistor blocks at
the logic's codes (band 12, pump code 27, trim 27 at ff, N = 24): 6.09 MHz, where the model bench
printed 9.586 MHz. Two causes: the pump code's slope from the parabola through three whole counts
near fmid, where the curve bends hard and a count of c_mid moved the code by 24 to 37 %; and the
model ring 1.4 % fast at band 12, so that the model locked at 0.405 V where its slope was 1.33
times the ring's.

**The row.** The bw_circuit bench (benches/bw_circuit.py; benches/design.toml, rows
bw_circuit_min and bw_circuit_max; `make bwcirc`) takes the codes as the loop bench makes its
presets (the RC trim, the steered band search and Kd counts in the core), every band the search
can end at and every whole reading of its three counts (2 x 2 x 2: a count reads floor(x) or
floor(x) + 1 by the window's phase), and at each band the ring's |Kd| at the lock from a
free-running control sweep in 10 mV steps (the ring with its core loads), the pump's current at
each code with its output held at the lock voltage, and the filter's AC at the trim code with
vctrl at the lock voltage; the bandwidth of L / (1 + L), L = alpha F on the measured F. Its
first runs failed on two premises of its own and were mended: the filter's AC operating point
sat 68 mV below the lock (iin's leakage across the deck's 1 GOhm tie; the tie voltage is now
moved until vctrl is within 1 mV of its aim), and a pump operating point at a code the loop never
uses (code 2, DN, ss_cold; ngspice's "Timestep too small" at xbias.ng) stopped the table of every
code (the bench now measures the codes it needs, and the others only for its study file).

**Runs.** With the band search keeping a count of 85 at fmid (the issue "Codes calibrated at 0 C
lose lock ...", attempt 2) and all three counts over 80 cycles (`signoff sim benches/design.toml
bw_circuit --corner tt,ss,ss_cold,ff --at ndiv=16,24 -j 6`, 2026-12-24 01:05 to 01:40 UTC; ss_cold
and ff, N = 16 made again after the pump's code-2 stop): over the readings, tt N = 16 10.25 to
13.00 MHz, tt N = 24 8.75 to 11.81, ss N = 16 9.23 to 11.60, ss N = 24 10.45 to 13.41 (missed),
ss_cold N = 16 7.51 to 8.94, ss_cold N = 24 7.63 to 9.23, ff N = 24 8.56 to 12.71. The eight
readings of one ring moved the code by 10 to 20 % (tt, N = 16: codes 20 to 24); the slope that
the counts imply lay 0.82 to 1.13 times the ring's.

**Cause 1, the counts.** A count is within one of its real value. The code goes as the
parabola's slope at the lock, to which c_mid and c_lo weigh the most: at tt, N = 16 over 80
cycles a count of c_mid moved the code by about 11 %, one of c_lo by 6 % and one of c_hi by
1.5 %. The lock now lies between flo and fmid (count 85 at fmid), where the parabola interpolates
and its shape error at the lock is -1 to -7 % (the log-f parabola through the band's three
forced points against the fine sweep, the same runs), so the readings were the larger part.

**Fix 1.** c_lo and c_mid are counted over 160 reference cycles (rtl/rotrak_seq.sv, KD_CYC), c_hi
over 80 and doubled on the pump's scale; the band search's counts stay at 80 cycles. This halves
the two weightiest counts' share and costs 640 ns of the cold start (4.42 us in the logic bench
against 5 us). KX doubles with the scale (87600 for 43800: the same level). Offline, on the same
runs' transistor data (each band's Kd, the pump's current at every code, the filter's F; the
bench's bw_data files), the rule with these windows gives 7.63 to 11.72 MHz over the seven
corner-modes, against 7.51 to 13.41 before; KX from 87000 to 88500 leaves the same least margin
(9 % at each end: ss_cold low, ss high). What stays is the split between ss and ss_cold, which
share a trim code while the pump's step is 18 % smaller at 0 C (the beta multiplier's current),
about 1.27 in the code they need; the fold (M0 + rtrim) cannot see it.

**Cause 2 and fix 2, the model's ring.** The model ring is the bit fit of bands 0, 1, 2, 4, 8,
16 and 31; at the bands around the logic's pick it ran 0.5 to 2.6 % fast (the model bench's runs
with fix_bands, 2026-12-24), enough to move the pick by a band (tt, N = 16: band 12 in the
model against 11 on the circuit; ss, N = 16: 6 against 5). The model bench now measures the pick
and the band either side of it at the three forced levels on their own (model_meas.fix_bands),
and osc.va carries their periods (six slots); the model then picks the circuit's band (ff,
N = 16: band 21, one of the circuit's two; ss, N = 16: band 5). A check that can fail stands
with it: the model ring's |Kd| at its lock against the transistor ring's at the same band and
voltage (model_kd_err_pct, the ring with its core loads at the lock and 10 mV either side):
+0.9 % at ff, N = 16 and -4.8 % at ss, N = 16 in those runs.

**The row on this design** (`signoff sim benches/design.toml bw_circuit --corner tt,ss,ss_cold,ff
--at ndiv=16,24 -j 3` on ec4b85a, 2026-12-24 04:54 to 05:27 UTC): both rows met at every
corner-mode, the least 7.631 MHz (ss_cold, N = 24), the greatest 11.72 MHz (tt, N = 16); by
corner-mode, the least to the greatest over the readings: tt N = 16 10.25 to 11.72, tt N = 24
10.00 to 11.14, ss N = 16 9.92 to 11.60, ss N = 24 10.45 to 11.51, ss_cold N = 16 7.99 to 8.45,
ss_cold N = 24 7.63 to 8.72, ff N = 16 9.52 to 11.29 (bands 20 and 21), ff N = 24 9.16 to 10.92
(bands 10 and 11); no reading fails the calibration. The model bench's bandwidth in the `.ci/run`
on e348828 lies 7.678 to 9.512 MHz, with the model ring's Kd at its lock -6.48 to +2.40 % of the
transistor ring's (row model_kd); the model reads 15 % below the circuit at ss, N = 24 (8.738
against 10.45 to 11.51 MHz): its pump code there is 22 against the circuit readings' 23 to 25,
its Kd 6.5 % low, and the rest was not split between the model's pump and filter.

**Seen with the fixes.**
- The model bench stopped at every corner-mode with "lock flag at 4434 ns: too late for the step"
  (`signoff sim signoff/rotrak.toml model --corner tt,ss,ss_cold,ff --at ndiv=16,24`, 2026-12-24
  01:34 UTC): its step came 4.6 us after the reset release, which the 640 ns of longer counts
  left too early. The step now comes at 5.2 us (the lock flag by 5.0 us, the cold_start limit);
  the mode-change run gives each calibration 5.0 us and the uncovered runs 1040 cycles.
- The model bench without ndiv at ff needed eight of osc.va's six slots for the bands measured on
  their own (the pick moved by a band in each mode once its neighbours were measured): ten slots.
- The bw_circuit bench's table of every pump code for its study file met an operating point that
  ngspice could not find (ff, N = 16, a code the loop does not use); its printed error voided the
  run for signoff, although the figures' own codes were measured. The table is gone: the bench
  measures the codes its figures use.
