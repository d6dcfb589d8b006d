# Behavioural rotrak loop and block-by-block swaps to transistors

This folder holds a behavioural version of every leaf block of rotrak (same subcircuit name and
ports as the transistor block in `circuits/`) and `run_behav.py`, which closes the loop on them and
swaps any chosen blocks for their transistors. The deck is the transistor closed-loop bench's
own: `run_behav.py` builds it with the functions of the loop bench (`benches/loop.py`) around the
analog top `circuits/rotrak_core.sp`, and only the leaf files that the deck includes change.

## Running

    .venv/bin/python benches/behav/run_behav.py --ndiv 16|24 [--swap outbuf,bias,...] [--run DIR]
        [--after-ns 400] [--parallel]

From the project's root. `--swap` names the blocks taken from `circuits/` (outbuf, bias, lpf, cpump,
pfd, sel_gate, divider, ring; `ring` brings its leaf cells inj_mux, starved_inv and cap_bank with
it). The run folder defaults to `/tmp/behav/runs/nN_SWAPS`; the script refuses a folder inside the
work tree. It prints `locked = 0|1`, `lock_time_ns`, `static_phase_ps` (or
`static_phase_window_ps` where a window exists but the lock criterion is not met),
`max_abs_e_last_20_ps`, the presets and Kd, and writes `summary.json`, `cycles.csv` and `lock.png`
in the run folder. It exits 1 when ngspice fails or stops short of its stop time or a measure
fails; a loop that simulates properly but does not lock exits 0 with `locked = 0`.

What a run does (all by simulation, TT header: ASAP7 `7nm_TT.pm`, 0.70 V, 25 C, R and C x1.00,
cwire 0.15 fF; ngspice with one thread through a `.spiceinit` named by `SPICE_USERINIT_DIR`):

1. Band: the loop bench's band search (`pick_band`): the code whose free-running frequency at mid
   control (fmid forced, inj_en = 0) is nearest N x 250 MHz.
2. Pump code: the loop bench's free runs with flo and fhi forced at that band;
   Kd = (T(fhi) - T(flo)) / (v(fhi) - v(flo)), code = round(ALPHA Tref / (|Kd| N 0.5 uA)),
   ALPHA = 2e-5 A/V.
3. Closed loop: the loop bench's deck (uic, supply and high controls ramped in 100 ps, divider
   reset until 10 ns, fmid forced until the release at 20 ns, trap, 2 ps max step), run to
   `--after-ns` (default 400 ns) after the release, without the bench's fine-step pacer. While a
   behavioural XSPICE block (pfd, sel_gate, divider) is in the deck the reference is a
   breakpoint-free square wave, 0.35 (1 + tanh(140 sin(2 pi 250 MHz (t - 2 ns)))) V (10-90 %
   edges about 10 ps), because the pulse's breakpoints stall ngspice in decks with XSPICE
   instances (failure note "behavioural loop: the transient stalls at a reference breakpoint");
   otherwise it is the bench's pulse.
4. Lock: `lockmeas.analyse` on clk_out and ref, with the release as t_release (the specification's
   criterion: every e_k within +-10 ps and N output edges a cycle from no later than 600 ns after
   release to the end, for at least 200 ns).

By default loop.py's band-search and Kd runs go one at a time (`--parallel` allows two), so that
two runs, one per mode, can go side by side within two ngspice processes.

## The behavioural blocks

vdd/2 switches below are s(x) = 0.5 (1 + tanh((x - vdd/2) / w)), w = 30 mV unless said.

| block | model |
|---|---|
| `bias` | vbn = 0.30 V s(en), vbp = vdd - 0.30 V s(en) (ideal sources) |
| `cap_bank` | bit i: 2^i cu (cu = 0.24 fF) from node to vss through an ideal switch (1 ohm on, 1 Tohm off, threshold vdd/2) |
| `starved_inv` | I(vdd->out) = (1 - s_in) [Ir tanh((vdd - v_out)/wv) + gs s_out (vdd - v_out)], I(out->vss) = s_in [Ir tanh(v_out/wv) + gs (1 - s_out) v_out], Ir = i0 exp(ks (vctrl - 0.40)), i0 = 70 uA, ks = 1.3 /V, gs = 0.5 mS, input width 80 mV, s_out width 0.15 V, wv = 30 mV, 1 fF own capacitance: a starved ramp to mid-supply, then a regenerative finish to the rail |
| `inj_mux` | mix = s(sel) ref + (1 - s(sel)) a; y = NOT mix by a 200 uA current-limited inverter into 1 fF (a few ps, the same for both paths) |
| `ring` | y = NOT(sel ? ref : fb) (inj_mux), out = NOT y, fb = NOT out (starved_inv); cfix = 8.8 fF and a cap_bank on each of out and fb; ports as the transistor ring, `y` included |
| `divider` | XSPICE: adc bridge, clock gated by rstb, `d_fdiv` counters /16 and /24 (one count high: `last`; half: `div`) on the falling edges of clk, selected by nsel; initial count 1, so that `last` first rises after the (N-1)th falling edge after the reset's release and falls after the Nth, as the transistor divider; gate delays 2 ps, counters 4 ps, bridges 2 ps in, 5 ps ramps out |
| `sel_gate` | XSPICE: D flip-flop clocked by the rising edge of clk (the ring's y) with D = last AND inj_en, reset while (ref AND out) or inj_en = 0 |
| `pfd` | XSPICE: UP flip-flop clocked by ref AND sel, DN by fb AND sel, D = 1; both reset once both are high (10 ps reset delay) and held reset while sel = 0; upb, dnb complements |
| `cpump` | I_up = I_dn = code x 0.5 uA x s(vbn about 0.15 V) x s(up or dn), rolled off within 30 mV of each rail (code from the six bits by vdd/2 switches) |
| `lpf` | C0 = 425.15 fF on iin, R1 = R2 = 49.681 kohm, C1 = 182.32 fF (m to vctrl), C2 = 100 fF, ideal unity follower: iin/vctrl = s [(C0 + C2) + s ((R1 + R2) C0 C2 + R2 C1 C2) + s^2 C0 R1 R2 C1 C2], which is the Gaussian target's F(s) for alpha = 2e-5 A/V (poles at wc (-2.1338 +- j1.5491), checked numerically); fmid, flo, fhi force iin, m and p through 1 mS to 4/7, 3/7, 5/7 of vdd |
| `outbuf` | two current-limited inverters, 200 uA into 2 fF, then 1 mA into the output |

The behavioural ring's bands at 0.40 V (all blocks behavioural): code 3 6.054 GHz, code 4 5.935,
code 8 5.481, code 24 4.157 GHz (about 3.6 ps of period a code); Kd -239 ps/V at 4.0 GHz and
-158 ps/V at 6.0 GHz, i.e. S about -0.95 /V, near the transistor ring's.

## Swap order and why

Cumulative, one block a step: outbuf, bias, lpf, cpump, pfd, sel_gate, divider, ring.

- `outbuf` first: it is outside the loop (it only carries `out` to the measured clk_out and loads
  `out` with its first stage), 8 devices.
- `bias` next: DC only, 16 devices; it must come before the pump and the filter, whose
  transistors are biased from its vbn (the behavioural bias only gives a fixed 0.30 V).
- `lpf` (41 devices) and `cpump` (26): the continuous-time part of the loop; they set alpha and
  the filter's poles but not the edge timing.
- `pfd` (30), `sel_gate` (18), `divider` (85): the edge-timing blocks, from the one whose timing
  enters the static phase most directly to the largest. With the divider the last XSPICE block
  leaves the deck and the reference becomes the bench's pulse.
- `ring` last: it changes the band table and Kd (the presets come from its own free runs, as the
  loop bench does) and is the full transistor core, which the loop bench runs itself.

## Results

TT, 2026-12-19 (00:11 to 01:11 UTC), each row one run of the command as given (run folders under /tmp/behav/runs), with
the blocks as they are in this folder now, except the column "PFD clock gates": the rows with
no more than outbuf and bias swapped (three a mode) were run before the PFD's clock gates went from 2 to 6 ps (failure note "behavioural PFD: an
edge before sel is lost"; those runs had `sel` rising about 60 ps before the reference edge, where
the change does not act). Static phase is |mean e_k| over the lock window. "Reference: smooth"
is the breakpoint-free square wave (XSPICE blocks in the deck).

| command | N | transistor blocks | band (preset error at mid) | Kd (ps/V) | pump code | reference | PFD clock gates | locked | lock time after release (ns) | static phase (ps) | max abs e_k, last 20 cycles (ps) | stop (ns) | closed-loop run (min) | date |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `run_behav.py --ndiv 16` | 16 | none | 27 (-0.69 %) | -241.7 | 41 | smooth | 2 ps | 1 | 58.1 | 1.36 | 3.19 | 420 | 1.6 | 2026-12-19 |
| `run_behav.py --ndiv 16 --swap outbuf` | 16 | outbuf | 26 (+0.59 %) | -239.1 | 42 | smooth | 2 ps | 1 | 22.1 | 1.32 | 2.49 | 420 | 1.8 | 2026-12-19 |
| `run_behav.py --ndiv 16 --swap outbuf,bias` | 16 | outbuf, bias | 26 (+0.59 %) | -239.1 | 42 | smooth | 2 ps | 1 | 26.1 | 1.41 | 2.54 | 420 | 2.9 | 2026-12-19 |
| `run_behav.py --ndiv 16 --swap outbuf,bias,lpf` | 16 | outbuf, bias, lpf | 26 (+0.27 %) | -237.8 | 42 | smooth | 6 ps | 1 | 118.1 | 1.71 | 2.48 | 420 | 5.7 | 2026-12-19 |
| `run_behav.py --ndiv 16 --swap outbuf,bias,lpf,cpump` | 16 | outbuf, bias, lpf, cpump | 26 (+0.27 %) | -238.1 | 42 | smooth | 6 ps | 1 | 82.1 | 2.00 | 2.48 | 420 | 6.8 | 2026-12-19 |
| `run_behav.py --ndiv 16 --swap outbuf,bias,lpf,cpump,pfd` | 16 | outbuf, bias, lpf, cpump, pfd | 26 (-0.03 %) | -240.6 | 42 | smooth | 6 ps | 0 | - | - | 11.94 | 420 | 8.0 | 2026-12-19 |
| `run_behav.py --ndiv 24` | 24 | none | 3 (+0.90 %) | -158.3 | 42 | smooth | 2 ps | 1 | 46.1 | 0.49 | 3.28 | 420 | 1.8 | 2026-12-19 |
| `run_behav.py --ndiv 24 --swap outbuf` | 24 | outbuf | 3 (+0.73 %) | -157.5 | 42 | smooth | 2 ps | 1 | 22.1 | 1.18 | 3.20 | 420 | 2.2 | 2026-12-19 |
| `run_behav.py --ndiv 24 --swap outbuf,bias` | 24 | outbuf, bias | 3 (+0.73 %) | -157.1 | 42 | smooth | 2 ps | 1 | 22.1 | 1.08 | 2.04 | 420 | 3.3 | 2026-12-19 |
| `run_behav.py --ndiv 24 --swap outbuf,bias,lpf` | 24 | outbuf, bias, lpf | 3 (+0.29 %) | -157.6 | 42 | smooth | 6 ps | 1 | 118.1 | 1.44 | 3.08 | 420 | 6.8 | 2026-12-19 |
| `run_behav.py --ndiv 24 --swap outbuf,bias,lpf,cpump` | 24 | outbuf, bias, lpf, cpump | 3 (+0.30 %) | -157.5 | 42 | smooth | 6 ps | 1 | 102.1 | 1.66 | 3.11 | 420 | 8.0 | 2026-12-19 |
| `run_behav.py --ndiv 24 --swap outbuf,bias,lpf,cpump,pfd` | 24 | outbuf, bias, lpf, cpump, pfd | 3 (-0.26 %) | -161.0 | 41 | smooth | 6 ps | 0 | 346.0 | - | 0.44 | 420 | 10.1 | 2026-12-19 |

Runs with earlier drafts of the behavioural blocks, on the way to the ones above (same script,
N = 16 unless said, 320 or 420 ns runs); each failure has its note in docs/failures:

| draft | band (preset) | pump code | locked | what happened |
|---|---|---|---|---|
| first draft as found (its own script) | - | - | - | stalled at 11 ns (note "behavioural loop: the transient stalls at a reference breakpoint") |
| constant-current ring stage, divider initial count 0 | 26 (-0.54 %) | 39 | 0 | `sel` never rose; ring free-running (note "behavioural divider: the injection window after reset") |
| constant-current ring stage, initial count 1 | 26 (-0.53 %) | 39 | 0 | e_k +40/-280 ps, vctrl driven to 0.01 V (note "behavioural ring: triangular swings") |
| falling-edge-only starved stage | 27 (-0.70 %) | 57 | 0 | fb swung 0.03 to 0.48 V; no injection |
| resistive stage | 25 (-0.37 %) | 47 | 0 | swings 0.29 to 0.41 V; no injection |
| 2 mS snap, 30 mV windows | 23 (+0.21 %) | 41 | 1 | in lock 2.1 ns after release, static phase 0.18 ps |
| same, N = 24, 300 ns after release | 3 (-0.20 %) | 39 | 0 | in lock from 114 ns, window 184 ns < 200 ns; rerun with 400 ns: locked, 114.1 ns, 1.37 ps |
| same, outbuf swapped, N = 16 / N = 24 | 23 (-0.43 %) / - | 41 / - | 1 / - | N = 16: in lock 186 ns, 0.92 ps; N = 24: a free run stopped at 0.77 ns, singular matrix at out |
| snap indicator 0.1 V, smooth cut-offs: all behavioural N = 16 / N = 24 | 25 (+0.33 %) / 2 (-0.71 %) | 42 / 42 | 1 / 1 | 26.1 ns, 0.60 ps / 30.1 ns, 0.11 ps |
| same, outbuf swapped, N = 16 / N = 24 | 26 (+0.59 %) / 2 (-0.58 %) | 42 / 42 | 1 / 0 | N = 24: e_k stuck near 11 ps, then a +-15 ps limit cycle (note "behavioural ring: edge timing quantized by the time step") |
| final stage, PFD with 2 ps clock gates: outbuf, bias, lpf swapped, N = 16 / N = 24 | 26 (+0.27 %) / 3 (+0.29 %) | 42 / 42 | 0 / 0 | N = 24: e_k held near -19 ps, no PFD pulse after 10 ns; N = 16: abs(e_k) up to 18 ps in the last 20 cycles (note "behavioural PFD: an edge before sel is lost") |

## Not run, or not locked

- `sel_gate`, `divider` and `ring` swaps: not run, in either mode, for lack of time within the
  session (the cumulative runs up to the PFD took 2 to 9 minutes each). The steps after the PFD
  are therefore open: `--swap outbuf,bias,lpf,cpump,pfd,sel_gate`, then `...,divider` (with the
  divider the deck has no XSPICE block left and takes the bench's pulse reference), then
  `...,ring`, which is the full transistor core (286 devices, about 10 ms a time point at the 2 ps
  step, so about 35 minutes for a 420 ns run; the loop bench runs that deck itself).
- The PFD swap (outbuf, bias, lpf, cpump, pfd as transistors) did not lock at N = 16: e_k stayed
  within 0.6 ps in most reference cycles, but every third to fifth cycle had e_k of -7 to -12 ps,
  to the end of the run, so the last cycle was out of tolerance. The cause was not found within
  the session (no failure note: nothing was fixed). At N = 24 the PFD swap was in lock only from 346 ns after the
  release to the end (0.44 ps at most in the last 20 cycles), a window of 74 ns, short of the
  200 ns the criterion asks: not locked by the criterion in a 420 ns run; a longer run was not
  made. The PFD swap rows are the last ones run; a row missing from the table was not run.
- The two PFD swap rows above used the first cut of the transistor PFD. With its output stage
  changed (full-swing switch drives, failure note "The pump's UP switch was driven by a runt")
  the same two commands were run again on 2026-12-19 (run folders /tmp/behav2/n16_pfd and
  n24_pfd, `--run` given): N = 16 band 26, code 42: not locked, the same pattern (e_k near 0 with
  dips to -5 to -12 ps every few cycles; lock window 44 ns, static phase over it 2.35 ps, max
  abs e_k in the last 20 cycles 10.34 ps, 13.6 min); N = 24 band 3, code 41: in lock from
  346.0 ns to the end (window 52 ns, short of 200 ns; 0.58 ps max abs e_k in the last 20
  cycles, 17.7 min). So the first cut's pump offset was not what kept the N = 16 PFD swap out of
  lock; its cause is still not found. The transistor loop itself (benches/loop.py) locks with this
  PFD in both modes.
- Only TT was run; no corner, no doubled wire load.
- The behavioural XSPICE blocks see edges at the time points (2 ps apart), so e_k in the
  behavioural runs carries about 2 ps of step noise; static phase figures of runs with
  behavioural PFD, select gate or divider are not the design's.
