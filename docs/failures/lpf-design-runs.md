# lpf: the runs behind the filter's figures

Moved from the comments of circuits/lpf.sp (the circuit keeps the design and its reasons; the runs
are here). The failures these runs belong to: docs/failures/lpf-follower-zero.md,
docs/failures/lpf-corners-rc.md (fixed by the time-constant trim) and
docs/failures/lpf-trim-r2-switch-ron.md.

**Where the figures came from.** Bench figures of the untrimmed filter: `signoff sim
signoff/rotrak.toml filter --corner tt` (and `--corner ss`, `--corner ff`), from /work/main,
2026-12-18 (among them the pole error of 20.7 % at ss and 30.3 % at ff that the trim removes);
figures of the trimmed filter from `signoff sim signoff/rotrak.toml filter --corner CORNER --out
build/filter` in the filter worktree, 2026-12-19; model figures: `.venv/bin/python
model/filter_design.py`, the same days.

**Untrimmed.** The model's solve with the bench's measured offset at tt taken out (AIM_SHIFT) gave
pole_error_pct 0.007 at tt on the bench (benches/filter.py), before the trim arrays. Noise: ngspice
.noise of the whole filter with its bias at mid control (the bench's AC deck with a noise
analysis, tt, 2026-12-18; BSIM-CMG default noise parameters): 0.38 mV rms over 1-100 MHz, against
the model's 0.36 mV from R1 and R2; total C 0.61 pF. The ngspice .noise run was not repeated on
the trimmed filter; with the trim the model gives 0.345 mV rms at code 12 (2026-12-19). The
follower's gain at l=20n (0.96 against 0.98) and its closed-loop bandwidth (16.7 GHz with 6 fF,
ideal 10 uA reference) come from scratch DC and AC runs at tt.

**The PFD's sampling** (model/filter_design.py, sampling_effect; run 2026-12-18, python-control
0.10): continuous Gaussian: step overshoot 0.06 %, peaking 0 dB, -3 dB at 10.00 MHz; exact
z-domain: step overshoot 2.44 %, no peaking, -3 dB at 11.25 MHz; Pade delay of Tref/2 (order 5):
overshoot 2.42 %, no peaking, -3 dB at 11.31 MHz.

**Trim switches** (scratch runs, 2026-12-19): pmos_slvt on-resistance at 4/7 of vdd 11.56 k fin
(tt), 17.4 k (ss), 15.3 k (ss_cold), 10.8 k (ff); channel capacitance 0.061 fF a fin on, 0.023
off. Leak out of iin with the trim arrays and no force input high: 136 pA at tt, 239 pA at ss
(filter bench, 2026-12-19).

**Measured after the calibration** (filter bench: the SAR on rc_cal against the 250 MHz reference,
its code on r0..r4; `signoff sim signoff/rotrak.toml filter --corner CORNER --out build/filter`,
2026-12-19; bench time 73 to 96 s each, the calibration 16 to 20 s of it):

| corner | code | pole_error_pct | the filter at the codes around (same bench's decks) |
|---|---|---|---|
| tt | 12 | 0.138 | 11: 2.33 |
| ss | 2 | 1.243 | 1: 1.395, 3: 3.34 |
| ss_cold | 2 | 0.957 | 1: 1.87, 3: 3.20 |
| ff | 27 | 0.821 | 28: 1.30 |

With `-D wire_ff=0.30` (doubled wire loads): tt code 12, 1.097 %; ff code 27, 0.507 %. The codes
around were measured with the same bench's functions at a fixed code (build/scratch script,
2026-12-19), not by signoff.

Follower range at the slow supply (0.665 V, the same runs): vctrl reaches 0.056..0.622 V (ss) and
0.035..0.627 V (ss_cold); least incremental gain over vctrl 0.25..0.55 V 0.887 (ss, at the 0.55 V
end) and 0.934 (ss_cold), over the forced span (0.29..0.47 V) 0.960 and 0.973. Forced levels ss
0.289 / 0.381 / 0.472 V, settling 13.5 ns (ss), 15.0 ns (ss_cold).

## The reasons at length

Moved from the comments of circuits/lpf.sp, which now gives each size's reason in a line or two.
The figures are those of the runs above ("filter bench": the runs of 2026-12-18 untrimmed and
2026-12-19 trimmed; "model": model/filter_design.py, the same days); the pole errors are those of
the plain three-pole fit that the filter bench used until 2026-12-20 (docs/failures/
filter-three-pole-fit-bias.md gives the present fit's figures).

**Target.** The pair at wc is f0 = 26.37 MHz, Q = 0.618. With an ideal follower
iin/vctrl = s [ (C0+C2) + s ((R1+R2) C0 C2 + R2 C1 C2) + s^2 C0 R1 R2 C1 C2 ], so C0 + C2 =
1.6498 alpha/wc = 525.1 fF, (C0+C2)/(C0 R1 R2 C1 C2) = 6.9529 wc^2 and (R1+R2)/(R1 R2 C1) +
1/(R1 C0) = 4.2677 wc.

**C1, C2 and R1.** C2 = 50 fF, C1 = 100 fF and the root of the R1 quadratic with the larger R1
(151.7 k, R2 53.1 k for an ideal follower). The follower's output resistance Ro = 1/(gm + go) in
series with C1 puts a complex zero pair at about sqrt(A C0 R1 / (Ro (C0 + C2))) times the
biquad's 26 MHz (the first cut: docs/failures/lpf-follower-zero.md). A large R1 and a small Ro
push it up: the model's three-pole fit over 100 kHz-100 MHz then has a 3 % rms residual, and its
fitted poles move by 0.1 % for gm -30 %. Noise: vctrl noise from R1 and R2 0.36 mV rms over
1-100 MHz (model, 25 C), 0.38 mV rms from ngspice .noise of the whole untrimmed filter (above); the
scan of C1, C2 reached 0.22 mV only with C1 = 400 fF and R1 near 28 k, where the zero pair falls in
band. With the trim (model): 0.345 mV rms at code 12 (R1 smaller, R2 larger; the switches'
on-resistance included); total C 0.60 pF (below 2 pF).

**C0, R1, R2.** model/filter_design.py (trim) solves the full small-signal network with the
follower (gain 0.98, output resistance, input and output capacitance, mirror pole, wire loads) so
that the poles found by the bench's own fit meet the target and the low-frequency gain A/(s Ctot)
is that of the target; then the filter bench's measured offset at tt (-1.7e4 + j2.46e6 rad/s) was
taken out by the same trim (AIM_SHIFT). Of the model's follower parameters the input capacitance
on C2 is the most sensitive: doubling it moves the fitted poles by 3.9 %. With the trim arrays in
place the same solve (model, at code 12, the switches' on-resistance and channel capacitance and
the arrays' wire loads included, same AIM_SHIFT) gives C0 449.09 fF, R1 113.16 k, R2 64.86 k: the
arrays' capacitance, mostly that of R2's switches between m and p, takes the place of part of R1
(132.65 k untrimmed). Bench at tt, code 12: 0.138 %.

**Follower.** Input pair nmos_slvt nfin=128 l=40n: 40 uA per 128 fins keeps the pair in weak
inversion, Vgs about 0.17 V, so the tail stays in saturation down to vctrl near 0.25 V; l=40n
doubles the output resistance (follower gain 0.98 instead of 0.96 at l=20n, DC sweep at tt).
Mirror pmos_slvt nfin=128 l=40n: low Vsg (about 0.18 V) so the pair's diode-side device keeps its
Vds up to vctrl = 0.55 V; incremental follower gain over vctrl 0.25 to 0.55 V at tt 0.954 to
0.982 (filter bench). Tail 80 uA: gm = 1.18 mS (Ro = 0.85 k); closed-loop follower bandwidth
16.7 GHz with 6 fF (AC, tt, ideal 10 uA reference), about 600 times the biquad's 26 MHz; the
model's far poles are near 15 GHz. Power 56 uW.

**Forcing.** String 14 k in all (50 uA, 35 uW, while forcing only); Thevenin 3.4 k at t4 plus the
gates; a forced level settles within 1 % in 10 ns at tt from the far end of the range (filter
bench), and vctrl moves by about 3 mV (charge injection of the main gate) on release. Gates: tap
gates nfin=16, main gate nfin=32 (a few k at mid-supply against C0), m and p gates nfin=4 (their
nodes carry 100 fF and 50 fF), guard nfin=2. Leak out of iin with no force input high: 37 pA at tt
(filter bench, untrimmed); with the trim arrays 136 pA at tt, 239 pA at ss (the switches'
junctions to their body at vdd), a static phase error of about 136 pA / 20 uA x 4 ns = 0.03 ps at
tt. Head switch NS pmos_slvt nfin=48: forced levels at tt 0.302, 0.399, 0.496 V. The small gates
to m and p are there so that the biquad's own settling (its poles near 1.66e8 rad/s take about
35 ns to 1 %) does not add to the forced settling.

**The PFD's sampling.** The pump delivers one charge packet a reference period and the injected
ring's error is the period error summed over the reference period, so the exact sampled loop is
the zero-order-hold equivalent of the continuous loop (about half a reference period of extra
delay, which the continuous Gaussian leaves out); the figures are above.

**Time-constant trim.** The needed factor 1/(rscale cscale) is 0.7905 .. 1.3072 (ss: R x1.15,
C x1.10; ff: x0.85, x0.90). The filter's own optimum (bench) lies at code 1.53 (ss), 1.69
(ss_cold), 11.99 (tt), 27.40 (ff), which leaves 1.5 codes (3.8 %) below and 3.6 codes (5.5 %)
above for the replica's and the follower's corner spread. A linear array cannot put the nominal in
the middle of that span (the middle of 0.79..1.31 is 1.05): code 12 of 0..31. Step: 0.02 of
nominal, i.e. 2.5 % of the pair at ss, 2.0 % at tt and 1.5 % at ff; so the quantisation alone
leaves at most 1.25 %, 1.0 % and 0.75 % (half a step) after the SAR. Switches: at the filter's
node voltages (4/7 of vdd, 0.38..0.42 V) a pmos switch sees Vsg = 0.38..0.42 V while an nmos
switch would see Vgs = vdd - 0.4 = 0.27..0.32 V; off (gate at vdd) they are reverse-biased by
about 0.3 V. A transmission gate would be flatter over vctrl but needs an inverter a bit: 30
devices instead of 10. Switch sizes trade on-resistance against the segment, capacitance and noise
(on-resistance and channel capacitance a fin: above). The segments are sized with the tt
on-resistance in them (seg^2/(seg + Ron) = 2^i D R). R1's switches nfin=16 (723 ohm at tt, 0.32 of
R1's 2.26 k step), R2's nfin=24 (482 ohm, 0.37 of R2's 1.30 k step). The model's scan over nfin
(16/8, 16/16, 16/24, 16/32) moves the optimum toward 1/(rscale cscale) as R2's switches grow,
while their channel capacitance between m and p (1.5 fF each when on) makes the pair's steps
uneven (2.4 % and 1.8 % on either side of code 12 at tt); 16/24 is the compromise. Noise: the
on-resistances (at most 5 x 723 ohm in R1, 5 x 482 ohm in R2) add 4 kT Ron to 113 k and 65 k:
under 4 % of the resistors' noise power (model: 345 uV rms with them at code 12). Placement
(model): with R2's array at the p end the trim did not converge at nfin 16/36 (its capacitance then
sits on C2's node); LSB first gave more even steps of the pair around code 12 than MSB first
(2.1 / 1.9 % against 2.6 / 1.6 % at nfin 16/8). Devices added by the trim: 10 pmos (NQA0..4,
NQB0..4) and 10 wire loads (a1..a5, b1..b5).
