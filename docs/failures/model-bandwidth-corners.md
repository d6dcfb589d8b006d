# Loop bandwidth off its limits at ff and ss_cold after the logic's trim

## Attempt 1 (the first cut of the corners stage)

**What failed.** The model's closed-loop bandwidth after the real logic has set the pump code
(row bandwidth, 7 to 13 MHz) came out at 14.94 MHz at ff and 5.41 MHz at ss_cold, N = 24; tt gave
12.16 MHz (N = 24) and 10.48 MHz (N = 16), ss 7.95 MHz (model bench, `signoff sim
signoff/rotrak.toml model --corner C --at ndiv=24`, 2026-12-19, on the design before the band plan
of the corners stage; the CI run's figures on the present design are in the README).

**Cause.** The pump code makes alpha = Kp Kd N its design value only through Kd N, which the logic
measures from the two counts; it takes the pump's current per step as 0.5 uA and the filter's
gain as designed. At the corners neither holds: the pump's step follows the beta-multiplier bias
(about 1/R^2, R x1.15 at ss and ss_cold, x0.85 at ff, and the devices' own spread: 0.37 uA a step
at ss_cold), and the integrator's gain follows 1/cscale (the filter trim moves R only: the fitted
gain is -11.5 % at ss and +13.2 % at ff, circuits/lpf.sp). alpha came out 2.41e-5 at ff and
1.42e-5 at ss_cold, against 2.0e-5, and the bandwidth moves with it.

**Fix.** Not made yet (signoff/pending, rotrak:spec:bandwidth, attempt 1 of 3). Candidates: a pump
reference current that tracks the filter's capacitor over its resistor, so that Icp / Ctot tracks
1 / (R C), which the RC calibration already sets; or a calibration step of the logic that measures
the pump's charge on the replica's capacitor against the reference period and folds it into the
code.

## Attempt 2: the slope where the loop operates, and the trim code folded into the pump code

**What failed.** On the band plan of the corners stage (the wider ring) the CI run of 2026-12-19
gave 15.35 (tt), 17.24 (ss), 17.56 (ff) and 7.54 MHz (ss_cold) at N = 24, 11.75, 11.85, 14.78 and
9.63 MHz at N = 16; peaking 0.50 dB at ss and 0.31 dB at ff, N = 24.

**Which factor moves alpha.** The model bench was run at ss and ff on the design of that CI run
(`signoff sim signoff/rotrak.toml model --corner C --at ndiv=24 --out build/bw-base-C-24`,
2026-12-19; it gave 17.24 and 17.56 MHz again, so the bench is deterministic), and its
block parameters (model_params.json: the filter's fit, the pump's DAC, the ring's fit at the
three forced levels) were then read by a script that repeats the logic's band search and counts
on the model ring and evaluates the bench's own linear loop (benches/model.py's loop_tf and
bw_peaking), for both modes (tt and ss_cold parameters from the attempt-2 runs below: the blocks
do not depend on the logic). It reproduces the bench: ss N = 24 Kd -282.1 ps/V at 0.3225 V
(bench -283.0 at 0.3221 V), ff N = 24 -220.4 at 0.3914 V (bench -221.3 at 0.3909 V). Factors
against the design (alpha 2.0e-5 with 0.5 uA a code step, Ctot 525.1 fF, a forced span of
0.200 V):

| corner | pump step (uA) | Ctot (fF) | forced span (V) | slope at lock / secant, N = 16 | N = 24 |
|---|---|---|---|---|---|
| tt | 0.515 | 523.2 | 0.194 | 1.31 | 1.29 |
| ss | 0.473 | 579.2 | 0.183 | 1.19 | 1.69 |
| ss_cold | 0.385 | 573.6 | 0.184 | 1.24 | 1.08 |
| ff | 0.589 | 470.2 | 0.204 | 1.06 | 1.25 |

- The largest factor is Kd: the logic took the secant from flo to fhi, while the loop locks
  where the chosen band's count is 80, between flo and fmid (the band is chosen fast at mid), and
  the tuning curve bends hard there (model ring counts at flo / fmid / fhi, tt N = 24:
  70.1 / 83.4 / 88.3; ss N = 24: 75.2 / 86.6 / 90.8). The slope at the lock was 1.06 to 1.69
  times the secant, most where the lock lies far below mid (ss N = 24, band 0, 0.3225 V against
  mid 0.381 V).
- The pump's step is 3 % high at tt and moves -8 % (ss), -25 % (ss_cold), +14 % (ff) from it;
  the integrator's gain follows 1 / C (Ctot +10.7 % at ss and ss_cold, -10.1 % at ff; the trim
  moves R only); the forced span follows vdd (-6 % at ss, +5 % at ff against tt), and the
  logic's constant took 0.2 V. ss_cold and ss share rscale, cscale and the trim code (2), but the
  pump's step is 18 % smaller at 0 C (the beta multiplier's current falls when cold).
- The model's own extraction is not at fault: the model ring's counts in the run agree with the
  fit within 0.17 % (model_ring_err_pct), and the offline figures above match the bench's.

**Fix (made, rtl/rotrak_seq.sv, CALC; docs/registers.md, "Calibration steps").** (1) The band
search makes a sixth count at its result with fmid still on (c_mid), and the pump code takes the
slope of the parabola through c_lo, c_mid, c_hi at the count 80: Q = d^2 - 8 (c_hi + c_lo -
2 c_mid)(c_mid - 80) = (2 c')^2, clamped to d^2/4 .. 4 d^2. (2) The code is KX / ((M0 + rtrim)
sqrt(Q)): the trim code rises with 1 / (R C) of the passives, and the pump's step and the
integrator's gain rise with it. The fitted share, M0 = 60 (1/72 a trim step at code 12, 0.7 of
the trim factor's 0.02), is the ratio of alpha's error between ss (rtrim 2) and ff (rtrim 27) in
the table; KX = 43800 then sets the level. Both were chosen by the offline script over a scan of
M0 (30 to 60) and KX, judging the largest distance from 10 MHz of the eight figures with the
logic's integer counts, and of all 64 floor/ceiling choices of the three counts (the count's
+-1): with M0 = 60, KX = 43800 the eight nominal figures were 8.54 to 11.86 MHz and every
choice 7.57 to 12.97 MHz; the pure fold 1 / k (M0 = 38) gave 8.22 to 11.86 and 6.70 to
13.17 MHz. What the fold cannot take out is the temperature of the pump's step: ss and ss_cold
have the same trim code, and ss_cold sits 20 to 35 % lower in bandwidth than ss in each mode.
A pump reference that does not fall at 0 C (or one that tracks the trimmed R) would remove it;
not made (bias.sp feeds the filter's follower and rc_cal as well, and the pump has no trim port).
An intermediate cut (KX 32000, M0 38: the pure 1 / k fold) was run at ss_cold and tt, N = 24
(`--out build/bw-a2-C-24`): ss_cold 9.89 MHz (code 32); tt was stopped after its cold start (code
28, alpha 2.26e-5 A/V, about 11.9 MHz by the same loop); their block parameters are the tt and
ss_cold rows of the table. (3) The cold start is 92 cycles (368 ns) longer: the sixth count
(97 cycles) less 5 of CALC.
Python mirrors: benches/lib/bands.py (pump_code, integer, exactly the logic's SAR;
pump_code_real for real counts) and coredeck.pump_code, which calls pump_code_real.

**Figures after the fix** (`signoff sim signoff/rotrak.toml model --corner C --at ndiv=N --out
build/bw-C-N`, 2026-12-19, commit "Pump code from the slope where the loop operates ..." with the
model bench's longer mode-change and uncovered runs; ss N = 16 from the run without --at,
`--out build/bw-ss-modes`, which also ran N = 16 and 24). In brackets the CI run's figures before.

| corner | N | band | pump code | bandwidth (MHz) | peaking (dB) | cold_start (us) | step_settle (ns) |
|---|---|---|---|---|---|---|---|
| tt | 16 | 15 | 26 | 8.59 (11.75) | 0 (0) | 3.664 (3.284) | 53.1 (45.1) |
| tt | 24 | 6 | 27 | 11.34 (15.35) | 0 (0.018) | 3.668 (3.320) | 49.1 (73.1) |
| ss | 16 | 7 | 35 | 11.33 (11.85) | 0 (0) | 3.668 (3.288) | 49.1 (49.1) |
| ss | 24 | 0 | 30 | 11.67 (17.24) | 0 (0.50) | 3.700 (3.528) | 49.1 (73.1) |
| ss_cold | 16 | 6 | 22 | 7.56 (9.63) | 0 (0) | 3.692 (3.308) | 53.1 (49.1) |
| ss_cold | 24 | 1 | 28 | 8.02 (7.54) | 0 (0) | 3.672 (3.300) | 53.1 (57.1) |
| ff | 16 | 27 | 28 | 10.98 (14.78) | 0 (0) | 3.656 (3.300) | 49.1 (69.1) |
| ff | 24 | 14 | 25 | 11.18 (17.56) | 0 (0.31) | 3.664 (3.316) | 49.1 (69.1) |

The cold start is about 0.37 us longer (the sixth count), 3.66 to 3.70 us against the 5 us
limit. Without --at at ss (`signoff sim signoff/rotrak.toml model --corner ss --out
build/bw-ss-modes`): mode_change 252 ns (16 to 24; 24 to 16 208 ns; CI 448 ns), uncovered_low
and uncovered_high 1 (cal_fail 849 reference cycles after the write at 54.8 MHz: the bench's
uncovered runs had to grow from 840 to 940 cycles, benches/model.py). At ff (`signoff sim
signoff/rotrak.toml model -j 1 --corner ff --out build/bw-ff-modes`, which ran N = 16 and 24
again with the same figures): mode_change 212 ns (16 to 24; 24 to 16 204 ns; CI 232 ns),
uncovered_low and uncovered_high flagged (cal_fail set, lock flag never). The runs without --at
at tt and ss_cold were not made (an ss_cold one was stopped unfinished for time).
The figures differ from the offline script's by the window's phase against `div` in the counts
(ss_cold N = 24: code 28 against 31; tt N = 16: band 15 against 14), which the script's range
over every floor/ceiling choice covers. The tt figures straddle 10 MHz (8.6 and 11.3 MHz) for
the same reason. Still open: the pump's step falls at 0 C (ss_cold 0.385 uA against ss
0.473 uA at one trim code), which puts ss_cold at the low side (7.56 and 8.02 MHz, 0.56 MHz
above the limit at N = 16, against 11.67 MHz at ss N = 24, 1.33 MHz below the upper one): KX
about 5 % higher would centre the eight figures (not rerun). The specification ("Logic") asks
for "a Kd measurement from counts at two control voltages": Kd is still counted at flo and fhi,
and the band search's sixth count at fmid places the operating point on the curve.
