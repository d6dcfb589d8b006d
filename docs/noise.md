# rotrak noise budget (row jitter)

The specification's row jitter (section 8): "output phase noise from device noise (pump, filter
and bias by .noise; ring by its impulse sensitivity function) shaped by the loop, integrated 1 to
100 MHz, both sidebands, as rms time", limit 4 ps rms at tt, 6.0 GHz. This page gives the
method of `benches/lib/noise_budget.py`, its assumptions, what it leaves out, and its figures.

**Sign-off figure** (model bench at tt, N = 24 in the CI run of 2026-12-19, `.ci/run` on a
clean clone, commit "Loop bench: 110 minutes before signoff stops it ...", with the three-count
pump code, the output buffer's skewed first stage and the select gate's fast set, the ring's
bias points at the model's lock voltage 0.3726 V): **1.959 ps rms**, ring 1.570 ps (64.2 %),
filter 1.168 ps (35.6 %), pump 0.086 ps (0.2 %), bias 0.042 ps (0.05 %); logic's band 6, pump
code 27, trim 12. The plots `docs/plots/noise_tt_24.png` and `noise_isf_tt_24.png` come from
that run. The figures further down are from the runs named with them (before those changes).

## The function

    from benches.lib import noise_budget
    r = noise_budget.run(work_dir, header, netlist, vdd, ndiv, band, icp, rtrim, kd_s_per_v,
                         filter_tf=None, log=print, corner="", ring_vctrl=None)

- `work_dir`: a folder for the decks, their logs and the plot. `header`, `netlist`: signoff's
  `$SIGNOFF_HEADER` (models, `.temp`, `.param vdd rscale cscale cwire`) and `$SIGNOFF_NETLIST`
  (the leaf cells: inj_mux, starved_inv, cap_bank, cpump, lpf, bias, pfd, sel_gate, outbuf; the
  divider is not needed). `circuits/ring.sp` is included from the project.
- `vdd` (V), `ndiv` (16 or 24), `band` (0..31), `icp` (pump code 1..63), `rtrim` (the filter's
  trim code, passed to `lpf` when the netlist's lpf has the trim ports r0..r4 of the session's
  interfaces; the present lpf has them and `trim_ports` = 1 says so), `kd_s_per_v`: the ring's
  change of one period per volt at that band (negative), as the loop measures it.
- `filter_tf`: the filter's transfer from the integrating node's current to vctrl (V/A) for the
  loop, as a python-control `TransferFunction` or `(num, den)` in s; by default the budget
  measures it (AC of lpf with its bias at mid control) and fits three poles as the filter bench
  does (`benches/lib/poles.py`). The noise's own transfer (pump current to vctrl) is always the
  measured one.
- `ring_vctrl`: the control voltage (V) at which the ring's ISF and device noise are taken; by
  default the filter's mid control voltage (the model bench passes none).
- Returns a dict: `jitter_ps` (the row's figure); `share_pct` {ring, pump, filter, bias}, shares
  of the jitter's variance (they add to 100); `jitter_ps_by_source`; the measured parts
  (`isf_floor_rms_fs`, `isf_step_rms_fs`, `isf_lin_worst_pct`, `ring_period_jitter_fs`,
  `ring_free_l_1mhz_dbc`, `pfd_on_ps`, `pump_up_ua`, `vmid_v`, `ring_dc_stepped` (bias points
  that needed gmin or source stepping), `ring_white_hf_ratio` (the check of section 3), ...);
  `kd_half_jitter_ps` (the
  what-if below); `png`: `phase_noise.png` (dpi 80) in `work_dir`, the output phase noise by
  source; `phase_noise.csv` beside it; `isf.png`, the stage voltages and the ISF from the
  kicks. It raises `NoiseError` when a simulation fails, a transient stops short, a DC point is
  not found, a spectrum is missing or the per-cycle loop is unstable.
- Cost: 4.4 to 7.0 minutes at one corner on one core (one ngspice process at a time; five runs
  of 2026-12-19 at tt on the shared machine, N = 24 and N = 16, as the load varied). The two ring
  transients take 1.9 to 3.4 minutes each, the 24 decks of the ring's bias points 6 to 10 s, the
  filter, pump and PFD decks about 5 s.

The driver `benches/noise/driver.py` runs it under signoff (a temporary `[[bench]]`, see the end
of this page) with the band plan's codes at tt (its docstring says where they come from).

## Method

### 1. Filter (lpf with its bias)

The forcing (`fmid` = 1) gives the mid control voltage and the integrating node's voltage there (tt:
vctrl 0.3991 V, iin 0.4090 V at trim 12). Released (`fmid` = 0), iin reaches that voltage through a
noiseless 100 Mohm (a VCCS), so a DC point exists and the integrator's pole sits near 3 kHz, far
below the 1 MHz where the budget starts. In that deck: an AC sweep of vctrl / i(iin) (Z, 1 kHz to
100 GHz, 10 points a decade) and `.noise` of v(vctrl) with its per-device contributions. The bias's
devices (`xbias`) are the share "bias" (through the follower's tail), all others (R1, R2, the
follower, the forcing gates) the share "filter". vctrl carries 5 fF for the ring's gates, as in the
filter bench.

### 2. Pump (cpump with its bias) and the PFD's on-time

In lock the pump conducts only while the PFD's reset pulse holds UP and DN on together. The pump
deck holds both on (code icp), its output held at the integrating node's mid voltage by a source;
a CCVS reads the current in that source, and `.noise` gives the output current's PSD per device
(pump devices: share "pump"; bias devices: added to "bias"). A second operating point with DN
off gives the UP current, which the loop model uses as Icp (tt, code 34: 17.41 uA). The on-time
t_on comes from a transient of the PFD with coincident reference and feedback edges, loaded by the
pump: the widths of `upb` low and `dn` high at mid-supply (tt: 22.7 and 20.7 ps, t_on = 21.7 ps).
The pump's noise in lock is the on-state noise gated by a rectangular window of duty
d = t_on / Tref; its Fourier series folds the on-state PSD:

    S(f) = sum_k |c_k|^2 S_on(|f - k fref|),   c_k = d sinc(k d)

(white noise comes out times d, flicker near f times d^2). Both UP and DN follow the bias, so the
bias's noise through the pump mostly cancels (0.029 against 2.79 pA/rtHz at 10 MHz, tt).

### 3. Ring: impulse sensitivity and device noise

**ISF.** The ring (`ring.sp`) at the preset band with vctrl an ideal source at the mid voltage,
free-running, with the loads it sees in the core: the select gate (inj_en = 0, last = 0), the
PFD (ref = 0), the output buffer with 20 fF, the core's wire loads, and in place of the
85-device divider its clock input stage (an rvt 2+2-fin inverter as in the divider, loaded by
the 6 pmos and 8 nmos fins that its node drives there). A 2.6 ns pre-run gives the period. Then
two transients of the same deck (trap, uic, max step the period over 166: 1.0 ps at 6 GHz,
1.5 ps at 4 GHz): a control run whose 84 kick sources carry zero charge (the same breakpoints)
and a kicked run. The pre-run also gives each node's two mid-swing crossings in the cycle. The
kicks, per node: 12 at uniformly spread phases ((m + 1/2) / 12, the nodes offset by a third of
that step), and 6 around each crossing (offsets -0.08 to +0.04 of the cycle, where the ISF
peaks); all sorted by phase, one every three periods plus the rise of the phase; then at each
crossing (-0.02) a linearity pair, a +q kick and three periods later a -q kick at the same
phase (the pair's mean is the ISF point there: the even-order term cancels). Charges: 20 aC on
out and fb (their banks make them a few fF), 8 aC on y, a small node on a fast edge.
How the plan got there (docs/failures/noise-isf-floor.md): a golden-ratio spacing left gaps of
0.124 of the cycle in each node's phases, and 30 aC on y moved its ISF by 18 % between +q and
-q at 4 GHz, where y's ISF is a narrow peak of 1e5 s/C; and the kicks' phases must be taken on
the kicked run, which the earlier kicks have shifted by several ps.
Each kick is a triangular current pulse 2 ps wide. For each kick the shift of out's rising
mid-swing crossings (kicked minus control) is averaged over the settled edges (from 1.2 periods
after the kick) up to the next kick and before it; the step over the charge is h(theta) in s/C,
theta the kick's phase after the last rising edge of out before it in the kicked run.
The simulator's floor is the same step measure on the control run's own edges against a smooth
curve (a degree-5 polynomial in the edge index: the free-running period still settles by 0.03 %
over the 40 ns, docs/failures/noise-isf-floor.md).

**Device noise.** 24 DC bias points along one settled cycle of the control run: the ring alone with
y, out and fb held at their voltages there by sources (the other nodes solved at DC; `.option
rshunt=1e9` for the banks' floating nodes), and for each held node a `.noise` of the current in its
source (a CCVS), per device, from 1 MHz to 10 GHz at two points a decade. Each point is its own
deck, whose `.nodeset` starts the ring's 27 inner nodes (the stages' sp and vpg, the mux's m, selb
and seld, the banks' x_i and bb_i) at the control run's voltages at that instant: the control run
saves them, and the pre-run, which saves every node, lists them. ngspice holds a nodeset only in its
first iterations and then lets the node go, so the point is the circuit's own, with nothing held but
y, out and fb (docs/failures/noise-ring-dc-point.md: one deck that solved each point from the last
needed gmin and source stepping on the band plan's ring). The budget fails on any stepping that
failed, and it logs how many points needed stepping (none at tt, N = 24 or 16). White part: the
device's total minus its 1/f part at 100 MHz; flicker: K = S_1/f(1 MHz) x 1 MHz. As a check of
taking the white part as white up to the oscillation's harmonics, the budget also reads each
device's white part at the ring's frequency and logs the white rate D that this gives
(`ring_white_hf_ratio`; not used for the figure): sources behind a capacitance change between the
two, the banks' switches (behind their capacitors) and the starving mirror (behind Cpg). The load
blocks' devices are not in these decks (only their gate noise would reach the ring's nodes).

**Combination** ("A General Theory of Phase Noise in Electrical Oscillators", Hajimiri and Lee,
IEEE JSSC 1998, the sections on the ISF and on cyclostationary noise sources; that paper is not
in the project's references, the method is used as published there). h (per node, from the
kicks' phases) and each device's white PSD and K (from the bias points) are interpolated
periodically onto 480 phases. A noise current i_n with the instantaneous one-sided PSD S(theta)
into a node moves the ring's timing at the rate h(theta) i_n, so

- white: the timing rate has the two-sided PSD D/2 with D = sum over nodes and devices of
  <h^2 S_w>, i.e. a per-period jitter variance T D / 2;
- flicker: for each device the slow fluctuation n(t), scaled by its envelope sqrt(K(theta)),
  gives the rate c0 n(t) with c0 = <h sqrt(K)>: a one-sided PSD C / f with C = sum of c0^2 over
  devices (a device that feeds two held nodes is counted on each, as if independent).

The free-running ring's phase noise is then L(f) = (2 pi f_out)^2 (D/2 + C/(2f)) / (2 pi f)^2.

### 4. The loop per reference cycle

Index the output periods j = kN + n (cycle k, n = 0..N-1); period j runs from edge j to edge
j + 1, and edge kN is the injected one. The injection replaces the ring's edge by the
reference's (noiseless, specification section 2), so the ring's own timing error does not
carry over from one cycle to the next: "This function resets the ring oscillator phase to phase
of the clean r_clk edge removing any accumulated jitter over the past cycles" ("Design of
Multiplying Delay Locked Loop for Different Multiplying Factors", section II). With d[j] the
period errors from noise (ring: its own per-period timing; vctrl noise v: Kd times v averaged
over the period) and c[j] those from the loop's correction:

    x[kN + n] = sum_{i < n} (d + c)[kN + i]      (output edge timing error; x[kN] = 0)
    e_k       = sum_{i < N} (d + c)[kN + i]      (the natural Nth edge against the reference)

The PFD compares that natural edge with the reference at the injection, and the pump delivers
Icp e_k into the filter at the start of cycle k + 1; the filter's response moves every later
period by Kd (as in "Design of High-Order Delay-Locked Loops for Frequency Selectivity", section
2.1: the delay line's Kd, the detector and pump's Kp and the filter F, here with the ring
integrating the control over each period). With Z = C (sI - A)^-1 B the filter, Phi = e^(A Tref),
Gamma_n = C int_{n T_o}^{(n+1) T_o} e^(A t) dt (rows n = 0..N-1), kappa = Kd / T_o and xi_k the
filter's state at the start of cycle k:

    xi_{k+1} = (Phi + Icp kappa B 1' Gamma) xi_k + Icp B 1' D_k
    X_k      = kappa L Gamma xi_k + L D_k                    (L: strictly lower-triangular ones)

for the vectors D_k and X_k of the N periods and edges of cycle k (`mdll_lifted`). At low
frequency its loop gain is Kd (f_out Icp) Z = Kp Kd N F, the specification's alpha F (section 1),
and for a constant error the correction is the continuous loop's (eq. 2.14 of the thesis); the
per-cycle model keeps the sampling exact (the filter responds to one charge a cycle, which the
continuous Gaussian leaves out: circuits/lpf.sp, "The PFD's sampling") and the reset within
the cycle. For a stationary input with the two-sided PSD S(f) (a sequence of one value a period)
the output edges' timing error is cyclostationary; its time-averaged PSD is (`lifted_psd`)

    S_x(f) = (1/N^2) sum_{p=0}^{N-1} S(f + p fref) |v^H M(e^{j 2 pi N f / f_out}) u_p|^2,
    M(z) = kappa L Gamma (zI - A_cl)^-1 B_cl + L,  u_p[a] = e^{j 2 pi (f + p fref) a / f_out},
    v[a] = e^{j 2 pi f a / f_out}

(the lifting of a stationary sequence by N and its unlifting). The ring's white noise enters
as S = T_o^2 D / 2, its flicker as T_o^2 C / (2|f|) (f folded into +-f_out/2); vctrl noise of
one-sided PSD S_v as Kd^2 sum_l (S_v(f + l f_out)/2) sinc^2((f + l f_out)/f_out), l = -4..4
(`period_average_psd`); the pump's current noise reaches vctrl through the measured |Z|. The
result is the MDLL's known shape: the ring's noise suppressed like that of a type-1 loop of
about a quarter of the reference frequency (the MDLL paper, section I), the vctrl noise
band-passed by the tuning loop.

### 5. The figure

L(f) = (2 pi f_out)^2 S_x(f) (single sideband), and

    jitter = sqrt( int_{1 MHz}^{100 MHz} 2 S_x(f) df )     (both sidebands, rms time)

on 40 points a decade (trapezoid in log f). Sources are independent, so their variances add;
the shares are those variances over the total.

## Assumptions and what is left out

- BSIM-CMG's default noise parameters: the ASAP7 model cards carry none. The figures are only as
  good as those defaults (their flicker is weak: the ring's flicker part is 0.095 ps of its
  1.539 ps at tt, N = 24, driver run `--out build/noise-dev2`).
- Left out: the PFD's, the select gate's, the divider's and the output buffer's own noise (not
  among the row's sources), the supply (ideal), the reference (noiseless by the specification),
  mismatch, and any memory of the ring across an injection (ring.sp: the `fb` ramp carries a
  fraction of a wait into the next cycle).
- Quasi-static bias points: the devices' noise at each phase is that of the DC point with the
  stage nodes held at the transient's voltages (inner nodes such as `sp` and `vpg` solved at
  DC). How far the DC point's inner nodes lie from the transient's (tt, N = 24, band 6): the
  stages' sp and vpg within 10 mV, the mux's m up to 45 mV (its transmission gate's lag), the
  banks' on bits' x_i up to 110 mV (the switches' lag), the off bits' x_i up to 126 mV (at DC
  1 Gohm against the off switches' leakage; the transient starts them at 0 V with uic).
  Since the ring's keepers (ring.sp), their gate outputs kb, ko and k1 and the inverters outb
  and yb lie up to 0.71 V from the transient's at some points (tt, N = 24: the model bench's
  "ring noise" line of the CI run on 8a9376a, 2026-12-21, and of the 0.30 fF run of
  docs/failures/noise-budget-trap-and-wire.md): at DC they take the settled value of their
  inputs, where in the cycle they lag them, so the keeper devices' noise is taken in the state
  they reach, not the one they are in at that phase; how much of D that moves was not measured.
  A point whose DC solution leaves the rails is solved again without its nodeset, and fails the
  budget if it still does (docs/failures/noise-budget-trap-and-wire.md).
  The 24 points resolve the noise's phase well: 48 and 96 points move D by +1.1 and +1.3 %
  (the same control run and ISF, scratch decks, 2026-12-19).
  White noise is taken as white up to the oscillation's harmonics; for the starving mirror's
  devices (Nm, Npd), whose noise reaches the stage through vpg, this is an upper bound. Read at
  the ring's frequency instead of 100 MHz, D is 0.969 of the figure's at N = 24 (mirror devices
  lower, the mux's a-path gate 28.9 -> 27.8 % of D) and 0.991 at N = 16.
- vctrl noise is taken to move the period by Kd at every frequency (the starving mirror's own
  bandwidth is not applied), also an upper bound; the follower's wideband noise is small here.
- The bias's noise through the pump and through the follower is treated as independent (it is
  one source; both parts are below 0.1 % of the variance at tt).
- The pump's noise is the on-state noise in a rectangular window of the PFD's pulse width; the
  switching edges' own noise is not modelled.
- The filter's loop transfer is its three-pole fit (or filter_tf); the follower's far poles and
  its zero pair are in the measured |Z| that carries the pump's noise, not in the loop.
- The ring's noise is taken at the mid control voltage (0.3991 V, 6.184 GHz at band 6) and at the
  logic's band; in lock the model's vctrl sits at 0.3685 V (model bench, tt N = 24). At that
  voltage (5.952 GHz; driver with `NOISE_RING_VCTRL=0.3685`, Kd -261.1 ps/V, the measured filter
  at trim 16, `--out build/noise-dev3`, 2026-12-19) the free-running ring's jitter is 655 fs
  rms a period against 618 fs at the mid (+6 %), its part of the jitter 1.637 ps against the
  model run's 1.571 ps (whose filter is the model's), and the total 2.079 ps.

## Figures (tt, N = 24)

Run: `signoff sim signoff/rotrak.toml model --corner tt --at ndiv=24 --out build/noise-tt24`
(the model bench, which calls the budget at the logic's codes: band 6, pump code 34, trim 12, the
model's Kd -261.1 ps/V at its lock voltage 0.3685 V and the model's filter; worktree `noise`,
commit "Noise budget: ring_noise_points docstring ...", 2026-12-19, 19:09 to 19:22 UTC; a run on
the commit "Noise budget: each ring bias point its own deck, ...", 18:44 to 19:01 UTC, gave the
same figures to the last digit).
The ring is the band plan's of 2026-12-19 (circuits/ring.sp). Figures marked (d) are from the
driver on the same ring, band and control voltage (`NOISE_BAND=6 NOISE_ICP=34
NOISE_KD_PS_PER_V=-197 signoff sim signoff/rotrak.toml noise --corner tt --at ndiv=24 --out
build/noise-dev2`, the same commit but for the check at the ring's frequency, 2026-12-19): the
ring's decks there are the model run's (the same D and C), the loop's Kd and filter are not.

| figure | value |
|---|---|
| jitter (1 to 100 MHz, both sidebands) | **2.016 ps rms** (limit 4 ps) |
| ring | 1.571 ps, 60.7 % of the variance |
| filter (every device and resistor of lpf) | 1.260 ps, 39.0 % |
| pump | 0.089 ps, 0.20 % |
| bias (through pump and follower) | 0.045 ps, 0.05 % |
| L(f) at 1 MHz / 10 MHz / 100 MHz, total | -112.7 / -102.1 / -108.7 dBc/Hz (phase_noise.csv) |
| free-running ring, L at 1 MHz / 10 MHz (d) | -70.2 / -90.7 dBc/Hz; 618 fs rms a period |
| ring's part, white and flicker (d: Kd -197 ps/V) | 1.536 and 0.095 ps of 1.539 ps |
| ring frequency in the ISF runs | 6.1836 GHz (vctrl 0.3991 V, the mid) |
| ISF steps (84 kicks: 8 aC on y, 20 aC on out and fb; max step 0.97 ps) | 115 fs rms, 248 fs largest |
| simulator floor (control run, kicks of zero charge) | 3.44 fs rms, 12.3 fs largest |
| linearity (+q against -q, 6 pairs) | within 6.58 % of the largest |h| |
| white rate from the 12 uniform kicks a node alone | 0.828 of that from all 28 a node |
| ring white rate by node | y 79.6 %, out 10.0 %, fb 10.4 % |
| ring bias points | 24 decks in 6 s, none needed gmin or source stepping |
| white rate with the PSDs read at 6.18 GHz (check) | 0.969 of D |
| PFD on-time; pump UP current | 21.7 ps; 17.41 uA (code 34) |
| vctrl noise of the filter at 10 MHz | 53.1 nV/rtHz (bias part 0.83) |
| budget's cost in the model bench | 4.37 min (ring transients 112 and 127 s); 6.35 min in the earlier run |

The ISF's resolution: the 12 uniform kicks a node alone give 0.828 of the white rate of all 28
(0.742 at N = 16; 0.933 on the ring before), so the dense kicks around the crossings add a fifth,
most of it at y's narrow peaks (the ISF plot). A denser plan on y was not run; from that ratio,
the ring's part may move by a tenth or so with one (an estimate, not a run).

The largest devices of the ring's white rate (d): the mux's a-path transmission gate (nmos Nan
28.9 %, pmos Nap 28.9 %: its channel's thermal noise in series with the mux's output inverter),
the mux's output inverter (pmos 11.6 %, nmos 10.0 %), the second stage's nmos Nn (4.7 %) and the
first stage's mirror nmos Nm (2.6 %). The mux (79 % of the white rate) grew less than the rest
in the band plan (its gates from 2 to 4 fins, its output inverter from 2 to 8, the stages and
banks four times; git history of circuits/inj_mux.sp): the gate's thermal noise reaches y
through an inverter of four times the gain. On the ring before, the gate was 19.7 % and the
inverter 18.1 %, and the first stage's mirror nmos (11.7 %) the largest single device.

How the figure moved from the ring before the band plan (2.855 ps, band 8, code 17, Kd
-382 ps/V; ring 2.183 ps, filter 1.836 ps): the ring's part fell to 1.571 ps (its ISF steps are a
quarter of the old: 115 against 450 fs rms for the same kicks, on nodes of about four times the
capacitance) and the
filter's to 1.260 ps (a smaller Kd). The loop's bandwidth at this corner is 15.3 MHz (row
bandwidth, model bench, same run), not 10: the filter's curve peaks near 14 MHz in the plot.

![output phase noise by source, tt, N = 24](plots/noise_tt_24.png)

![stage voltages and ISF from the kicks, tt, N = 24](plots/noise_isf_tt_24.png)

**The ring's share is the largest**: 60.7 % of the variance (1.571 ps) against the parts that reach
the ring through its tuning gain (filter, pump and bias: 39.3 %, 1.264 ps), almost all of that the
filter's resistors. The issue's remedy for this case, narrowing each band's tuning and letting the
bank cover the range, acts on the Kd-borne part only: a ring with half the tuning gain (Kd / 2, pump
code doubled to hold alpha, here limited to 63 against 68, so alpha is 7 % low; the pump measured
again at that code; the ring's own noise and ISF kept as measured, since a narrower band's are not
known here) gives 1.745 ps against 2.079 ps (driver at Kd -261.1 ps/V with the ring at the lock
voltage, `--out build/noise-dev3`) and 1.599 against 1.794 ps (driver at Kd -197 ps/V, `--out
build/noise-dev2`); both driver runs with the measured filter at trim 16 (the driver's default
then), not the model's at trim 12. The ring's own part comes mostly from the mux (above), which does
not tune: narrowing the bands would not lower it; a mux gate of lower resistance against its output
inverter's gain would (not tried here: the ring is not the noise budget's to change).

## Figures (tt, N = 16)

Run: `signoff sim signoff/rotrak.toml noise --corner tt --at ndiv=16 --out build/noise-dev16`
(the driver, the same commit, 2026-12-19, 18:44 to 18:51 UTC), band 14, pump code 33, Kd
-309 ps/V (S = -1.27 /V at 4.104 GHz, circuits/ring.sp), trim 16 (the driver's default then; the
present lpf has the trim ports, so the code reaches the filter). The model bench gives no jitter
at N = 16 (the row is set at 6.0 GHz).

| figure | value |
|---|---|
| jitter (1 to 100 MHz, both sidebands) | 2.375 ps rms (the row's limit is set at 6.0 GHz) |
| ring | 2.178 ps, 84.1 % (white 2.176 ps, flicker 0.098 ps) |
| filter | 0.943 ps, 15.8 % |
| pump; bias | 0.074 ps, 0.10 %; 0.034 ps, 0.02 % |
| L(f) at 1 MHz / 10 MHz, total | -113.3 / -104.3 dBc/Hz |
| free-running ring, L at 1 MHz / 10 MHz | -70.8 / -91.0 dBc/Hz; 1090 fs rms a period (4.1065 GHz) |
| ISF steps (84 kicks, max step 1.47 ps) | 165 fs rms, 426 fs largest |
| simulator floor | 6.24 fs rms, 20.4 fs largest |
| linearity (+q against -q) | within 0.74 % of the largest |h| |
| white rate from the uniform kicks alone | 0.742 of that from all kicks |
| ring white rate by node | y 86.8 %, out 6.4 %, fb 6.8 % |
| largest ring devices (white rate) | mux Nan 35.7 %, Nap 28.2 %, Nyp 12.4 %, Nyn 10.4 % |
| ring bias points | 24 decks in 8 s, none needed stepping; PSDs at 4.11 GHz: 0.991 of D |
| Kd / 2 (code 63) | 2.223 ps |
| cost | 6.80 min |

![output phase noise by source, tt, N = 16](plots/noise_tt_16.png)

## Tests

`tests/test_noise_budget.py` (pure functions, no simulator): the lifted PSD of an identity
system returns its input; the reset accumulator without a loop has the mean variance
sigma^2 (N - 1) / 2; the closed loop on the specification's Gaussian target (case
`tests/cases/noise_mdll_gauss.json`) against a seeded Monte-Carlo run of the same per-cycle
model (integrated jitter within 8 %); the gated PSD (white times the duty, flicker times its
square); the ISF steps from synthetic edges; the cyclostationary combination in closed form; the
period average of white vctrl noise and the band integral; the choice of the ring's inner nodes
for the bias points' nodesets.

## The temporary bench

Used in the noise worktree only and not committed (signoff/rotrak.toml is not the noise helper's):

    [[bench]]
    name = "noise"
    command = ".venv/bin/python benches/noise/driver.py"
    cell = ["inj_mux", "starved_inv", "cap_bank", "cpump", "lpf", "bias", "pfd", "divider", "sel_gate", "outbuf"]
    minutes = 15
