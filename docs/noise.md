# rotrak noise budget (row jitter)

The specification's row jitter (section 8): "output phase noise from device noise (pump, filter
and bias by .noise; ring by its impulse sensitivity function) shaped by the loop, integrated 1 to
100 MHz, both sidebands, as rms time", limit 4 ps rms at tt, 6.0 GHz. This page gives the
method of `benches/lib/noise_budget.py`, its assumptions, what it leaves out, and its figures.

## The function

    from benches.lib import noise_budget
    r = noise_budget.run(work_dir, header, netlist, vdd, ndiv, band, icp, rtrim, kd_s_per_v,
                         filter_tf=None, log=print, corner="")

- `work_dir`: a folder for the decks, their logs and the plot. `header`, `netlist`: signoff's
  `$SIGNOFF_HEADER` (models, `.temp`, `.param vdd rscale cscale cwire`) and `$SIGNOFF_NETLIST`
  (the leaf cells: inj_mux, starved_inv, cap_bank, cpump, lpf, bias, pfd, sel_gate, outbuf; the
  divider is not needed). `circuits/ring.sp` is included from the project.
- `vdd` (V), `ndiv` (16 or 24), `band` (0..31), `icp` (pump code 1..63), `rtrim` (the filter's
  trim code, passed to `lpf` when the netlist's lpf has the trim ports r0..r4 of the session's
  interfaces; the present lpf has none and `trim_ports` = 0 says so), `kd_s_per_v`: the ring's
  change of one period per volt at that band (negative), as the loop measures it.
- `filter_tf`: the filter's transfer from the integrating node's current to vctrl (V/A) for the
  loop, as a python-control `TransferFunction` or `(num, den)` in s; by default the budget
  measures it (AC of lpf with its bias at mid control) and fits three poles as the filter bench
  does (`benches/lib/poles.py`). The noise's own transfer (pump current to vctrl) is always the
  measured one.
- Returns a dict: `jitter_ps` (the row's figure); `share_pct` {ring, pump, filter, bias}, shares
  of the jitter's variance (they add to 100); `jitter_ps_by_source`; the measured parts
  (`isf_floor_rms_fs`, `isf_step_rms_fs`, `isf_lin_worst_pct`, `ring_period_jitter_fs`,
  `ring_free_l_1mhz_dbc`, `pfd_on_ps`, `pump_up_ua`, `vmid_v`, ...); `kd_half_jitter_ps` (the
  what-if below); `png`: `phase_noise.png` (dpi 80) in `work_dir`, the output phase noise by
  source; `phase_noise.csv` beside it. It raises `NoiseError` when a simulation fails, a transient
  stops short, a DC point is not found, a spectrum is missing or the per-cycle loop is unstable.
- Cost: 4.8 to 5.1 minutes at one corner on one core (one ngspice process at a time; runs of
  2026-12-19 at tt on the shared machine). The two ring transients take about 2 minutes each,
  the 72 ring noise analyses 20 s, the filter, pump and PFD decks about 5 s.

The driver `benches/noise/driver.py` runs it under signoff (a temporary `[[bench]]`, see the end
of this page) with the loop bench's preset codes at tt.

## Method

### 1. Filter (lpf with its bias)

The forcing (`fmid` = 1) gives the mid control voltage and the integrating node's voltage there
(tt: vctrl 0.3991 V, iin 0.3961 V). Released (`fmid` = 0), iin reaches that voltage through a
noiseless 100 Mohm (a VCCS), so a DC point exists and the integrator's pole sits near 3 kHz, far
below the 1 MHz where the budget starts. In that deck: an AC sweep of vctrl / i(iin) (Z, 1 kHz to
100 GHz, 10 points a decade) and `.noise` of v(vctrl) with its per-device contributions. The
bias's devices (`xbias`) are the share "bias" (through the follower's tail), all others (R1, R2,
the follower, the forcing gates) the share "filter". vctrl carries 5 fF for the ring's gates, as
in the filter bench.

### 2. Pump (cpump with its bias) and the PFD's on-time

In lock the pump conducts only while the PFD's reset pulse holds UP and DN on together. The pump
deck holds both on (code icp), its output held at the integrating node's mid voltage by a source;
a CCVS reads the current in that source, and `.noise` gives the output current's PSD per device
(pump devices: share "pump"; bias devices: added to "bias"). A second operating point with DN
off gives the UP current, which the loop model uses as Icp (tt, code 17: 8.660 uA). The on-time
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
two transients of the same deck (trap, max step 1 ps, uic): a control run whose 66 kick sources
carry zero charge (the same breakpoints) and a kicked run, 18 kicks of +30 aC per stage node
(y, out, fb; about 12 mV on a few fF, 2 % of the swing) at phases spread by a spacing of 3.618
periods, plus two pairs per node of a +q kick and, four periods later, a -q kick at the same
phase (linearity). Each kick is a triangular current pulse 2 ps wide. For each kick the shift of
out's rising mid-swing crossings (kicked minus control) is averaged over the settled edges
(from 1.2 periods after the kick) up to the next kick and before it; the step over the charge is
h(theta) in s/C, theta the kick's phase after the last rising edge of out in the control run.
The simulator's floor is the same step measure on the control run's own edges against a smooth
curve (a degree-5 polynomial in the edge index: the free-running period still settles by 0.03 %
over the 40 ns, docs/failures/noise-isf-floor.md).

**Device noise.** 24 DC bias points along one settled cycle of the control run: the ring alone
with y, out and fb held at their voltages there by sources (the other nodes solved at DC;
`.option rshunt=1e9` for the banks' floating nodes, docs/failures/noise-ring-dc-point.md), and
for each held node a `.noise` of the current in its source (a CCVS), per device, at 1, 10 and
100 MHz. White part: the device's total minus its 1/f part at 100 MHz; flicker: K = S_1/f(1 MHz)
x 1 MHz. The load blocks' devices are not in these decks (only their gate noise would reach the
ring's nodes).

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
  good as those defaults (their flicker is weak: the ring's flicker part is 0.136 ps of its
  1.952 ps at tt).
- Left out: the PFD's, the select gate's, the divider's and the output buffer's own noise (not
  among the row's sources), the supply (ideal), the reference (noiseless by the specification),
  mismatch, and any memory of the ring across an injection (ring.sp: the `fb` ramp carries a
  fraction of a wait into the next cycle).
- Quasi-static bias points: the devices' noise at each phase is that of the DC point with the
  stage nodes held at the transient's voltages (internal nodes such as `sp` and `vpg` solved at
  DC). White noise is taken as white up to the oscillation's harmonics; for the starving
  mirror's devices (Nm, Npd), whose noise reaches the stage through vpg, this is an upper bound.
- vctrl noise is taken to move the period by Kd at every frequency (the starving mirror's own
  bandwidth is not applied), also an upper bound; the follower's wideband noise is small here.
- The bias's noise through the pump and through the follower is treated as independent (it is
  one source; both parts are below 0.1 % of the variance at tt).
- The pump's noise is the on-state noise in a rectangular window of the PFD's pulse width; the
  switching edges' own noise is not modelled.
- The filter's loop transfer is its three-pole fit (or filter_tf); the follower's far poles and
  its zero pair are in the measured |Z| that carries the pump's noise, not in the loop.
- The ring's noise is taken at the mid control voltage and at the preset band; in lock vctrl sits
  near it (0.396 V at tt in the loop bench).

## Figures (tt, N = 24)

Run: `signoff sim signoff/rotrak.toml noise --corner tt --at ndiv=24 --out build/noise` with the
temporary `[[bench]]` below (worktree `noise`, 2026-12-19), presets band 8, pump code 17,
Kd -382 ps/V (the loop bench's at tt), rtrim 16 (not used: the present lpf has no trim ports).

| figure | value |
|---|---|
| jitter (1 to 100 MHz, both sidebands) | **2.683 ps rms** (limit 4 ps) |
| ring | 1.952 ps, 53.0 % of the variance (white 1.948 ps, flicker 0.136 ps) |
| filter (R1, R2, follower) | 1.836 ps, 46.8 % |
| pump | 0.111 ps, 0.17 % |
| bias (through pump and follower) | 0.064 ps, 0.06 % |
| L(f) at 1 MHz / 10 MHz, total | -110.0 / -99.1 dBc/Hz |
| free-running ring, L at 1 MHz / 10 MHz | -68.0 / -88.6 dBc/Hz; 795 fs rms a period |
| ring frequency in the ISF runs | 6.0335 GHz (vctrl 0.3991 V) |
| ISF steps (66 kicks of 30 aC) | 769 fs rms, 1838 fs largest |
| simulator floor (control run) | 2.78 fs rms, 9.45 fs largest |
| linearity (+q against -q, 6 pairs) | within 1.83 % of the largest |h| |
| ring white rate by node | y 27.0 %, out 46.4 %, fb 26.6 % |
| PFD on-time; pump UP current | 21.7 ps; 8.660 uA (code 17) |
| vctrl noise of the filter at 10 MHz | 55.3 nV/rtHz (bias part 0.89) |
| per-cycle loop: spectral radius | 0.778 |
| cost | 5.14 min (the two runs before it, which combined the ISF and the noise on the 24 bias points alone, gave 2.699 ps in 4.79 and 4.92 min) |

The largest devices of the ring's white rate: the mux's output inverter nmos (13.8 %), the first
starved stage's nmos (13.5 %), its mirror nmos Nm (12.2 %), the second stage's nmos (9.8 %), the
first stage's mirror diode Npd (8.3 %) and the mux's output pmos (7.6 %).

![output phase noise by source, tt, N = 24](plots/noise_tt_24.png)

**Kvco share.** The ring's own noise is the largest single share (53.0 %, 1.952 ps); the parts
that reach the ring through its tuning gain Kd (filter, pump and bias: 47.0 %, 1.84 ps) come
next, almost all of it the filter's resistors. A ring with half the tuning gain (Kd / 2, pump
code 34 so that alpha holds; the pump measured again at that code; the ring's own noise and ISF
kept as measured, since a narrower band's are not known here) gives 2.160 ps in the same run:
narrowing the bands' tuning lowers the Kd-borne part, not the ring's own.

N = 16: see the report of this session (run after the N = 24 figures).

## Tests

`tests/test_noise_budget.py` (pure functions, no simulator): the lifted PSD of an identity
system returns its input; the reset accumulator without a loop has the mean variance
sigma^2 (N - 1) / 2; the closed loop on the specification's Gaussian target (case
`tests/cases/noise_mdll_gauss.json`) against a seeded Monte-Carlo run of the same per-cycle
model (integrated jitter within 8 %); the gated PSD (white times the duty, flicker times its
square); the ISF steps from synthetic edges; the cyclostationary combination in closed form; the
period average of white vctrl noise and the band integral.

## The temporary bench

Used in the noise worktree only and not committed (signoff/rotrak.toml is not the noise helper's):

    [[bench]]
    name = "noise"
    command = ".venv/bin/python benches/noise/driver.py"
    cell = ["inj_mux", "starved_inv", "cap_bank", "cpump", "lpf", "bias", "pfd", "divider", "sel_gate", "outbuf"]
    minutes = 15
