# The PFD and pump's zero-charge point left the injected edge 5 ps late: static phase and spur

**What failed.** In the CI run of 2026-12-19 the closed transistor loop settled with the injected
output period 4.4 to 5.5 ps long (static_phase 3.5 to 6.6 ps over the corners, stretch limit
4 ps), and with the first period after the injected edge 3 to 5 ps long as well (the hand-back's
residue, handback-sharp-release.md) the two long periods sit side by side in every reference
cycle: the spur failed at every corner where the loop ran (-22.97 to -28.31 dBc against
-30 dBc). The hand-back pattern at tt, N = 24: +4.09 ps (position 0, first after the injected
edge), about -0.4 ps for the 22 middle periods, +4.86 ps (the injected period).

**Where the 5 ps comes from.** Measured on the mismatch bench's nominal slice (benches/mismatch.py,
seed 0; its docstring defines the figures: z the fb-minus-ref time at which the PFD and pump give
zero net charge over a reference period, d_ref the mux's path from ref to `out`, d_ring its path
from `fb` to `out`, e = z + d_ring - d_ref the static phase error that the loop settles at; band 8,
pump code 17, vctrl 0.40 V at every corner; `signoff sim signoff/rotrak.toml mismatch --corner C
--out DIR`, the line `mismatch.nominal`, the run stopped after it; 2026-12-20, on a copy of the
tree at commit "README: the wall time of the CI run and its slowest bench; ..." where marked
"before"):

| corner | z (ps) | d_ref (ps) | d_ring (ps) | e (ps) |
|---|---|---|---|---|
| tt, before | -18.87 | 50.78 | 64.71 | -4.94 |
| ss, before | -26.12 | 70.26 | 89.43 | -6.95 |
| ss_cold, before | -30.04 | 63.41 | 85.58 | -7.87 |
| ff, before | -13.34 | 36.67 | 45.26 | -4.75 |

Two large delays of the slow, starved `fb` rising edge nearly cancel: the mux passes `fb` to `out`
14 ps (tt) later than it passes the sharp reference, and the PFD's DN cell answers `fb` later still
against its UP cell's answer to the reference, so that the zero-charge point lies with `fb` 18.9 ps
before the reference. The rest, -4.9 ps at tt, puts the injected edge late: e < 0, the injected
period long. The pump's own offset is a small part of it (benches/blocks/pfd_cpump.sp with sharp,
equal edges: -0.67 ps at code 17, pfd.sp). The slice's e at tt (-4.94 ps) is close to the closed
loop's (-5.31 ps at tt, N = 24); at the other corners the slice runs band 8 at 0.40 V, not the
corner's own band, and reads differently from the loop (ss -6.95 against 3.5 / 4.9 ps in the loop).

**The spur against e.** With the hand-back's first-period excess F and a static phase e (the
injected edge e early), a locked cycle has the periods F, then N - 2 equal ones, then the injected
one; benches/blocks/spur_pattern.py builds such a clock and measures its spur with the loop bench's
measure (lockmeas.spur_dbc, 16 cycles; it reads -24.32 dBc for the tt, N = 24 pattern above,
against -24.20 dBc in the CI run). Its table (`.venv/bin/python benches/blocks/spur_pattern.py`,
2026-12-20), e window for <= -30 dBc:

| F | N = 16 | N = 24 |
|---|---|---|
| 2 ps | -5.25 .. +9.00 ps | -2.75 .. +6.75 ps |
| 3 ps | -4.25 .. +9.75 ps | -1.75 .. +7.50 ps |
| 4 ps | -3.25 .. +10.75 ps | -0.75 .. +8.50 ps |
| 5 ps | -2.25 .. +11.50 ps | +0.25 .. +9.50 ps |

The spur is smallest at e = F (the injected period short by as much as the first is long: one
edge displaced, -44 dBc at F = 4 ps, N = 24) and fails for e below about F - 5 ps, where the loop
was. The stretch row static_phase asks |e| <= 4 ps. So the target is e positive, between about
+1 and +4 ps at tt, with room for the corners' spread on both sides.

**Tries** (the same slice, 2026-12-20):

| cut | tt e (ps) | ss e | ss_cold e | ff e |
|---|---|---|---|---|
| before | -4.94 | -6.95 | -7.87 | -4.75 |
| replicas of the mux's two paths at half scale in front of both PFD cells (always-on transmission gate 2 + 2 fins, inverter 4 + 4, slvt inverter 6 + 6 into the cell) | -3.37 | -5.09 | - | -3.46 |
| ref through an RC (10 kOhm, 1 fF) into the UP cell | +14.68 | - | - | +8.43 |
| ref through two rvt inverters, 1 + 1 and 2 + 2 fins | +9.07 | +16.74 | - | +4.89 |
| two slvt inverters, 1 + 1 and 2 + 2 fins | +4.22 | +7.40 | - | +1.73 |
| two slvt inverters, 2 + 2 and 2 + 2 fins | +1.66 | +3.25 | - | -0.33 |
| two slvt inverters, 2 + 2 and 1 + 1 fins | +3.59 | +7.10 | +3.59 | +0.93 |
| two slvt inverters, 3 + 3 and 1 + 1 fins | +2.81 | - | - | - |
| two slvt inverters, PMOS 1 + NMOS 2 and 1 + 1 fins (kept) | +3.24 | see below | | |

- The replica front end (each PFD input seeing a copy of the mux path that its edge takes, so that
  the cells compare two sharp edges delayed as the mux delays them) moved e by only +1.3 to +1.9
  ps: the half-scale copy, with the wire loads not scaled, is more sensitive to `fb`'s slope than
  the mux itself. It loads `fb` with a second transmission gate and the mismatch of its small
  devices reached the figure: seed 1 at ff read e = +4.44 ps against the nominal -3.46 ps. Not
  kept.
- The RC moved e the most and tracked the corners no better than gates (ff / tt 0.67): the UP
  cell's own answer to a slow edge, which is a gate's, sets most of it. Not kept.
- Every delay moves e by about 1.4 times its own delay at tt: d_ref falls by about 0.4 ps for each
  ps that `fb` comes later against the reference (the slice's two injected cycles), so the loop
  moves further than the delay.
- Inverters scale over the corners as gates do, and the mux's sensitivity to `fb`'s timing with
  them: the shift in e was 1.65 (ss) and 0.67 (ff) times that at tt for the slvt 2 + 2 / 1 + 1
  cut, 2.5 and 0.69 for rvt. No inverter-only delay is constant over the corners; slvt spreads
  least of those tried.

**At the loop's own operating points.** The slice at band 8 and 0.40 V is not where the loop runs
at ss and ff. benches/blocks/static_slice.py runs the same slice (seed 0) at a chosen band,
control and pump code: the band and the control at which the hand-back bench's free ring runs at
6 GHz (`signoff sim signoff/design.toml handback --corner C --at ndiv=24`, 2026-12-20), the pump
code of the loop bench's presets (tt, N = 24: 30 in build/sp-loop-tt24), and at ff and ss those
of the acquisition runs in docs/architecture.md, "Start margin at the corners" (38 at ff, N = 24;
34 at ss, N = 16, since no code was printed at ss, N = 24). `.venv/bin/python
benches/blocks/static_slice.py --header H --band B --vctrl V --code K [--half-ps T] --out DIR`,
H the corner's header.spice from a signoff run folder, 2026-12-20; "before" on a copy of the tree
at commit "README: the wall time of the CI run ...":

| corner, N = 24 | band, control, code | before: e (e on clk_out) | kept cut: e (e on clk_out) | loop, CI run of 2026-12-19 |
|---|---|---|---|---|
| tt | 6, 0.3802 V, 30 | -5.28 (-5.25) ps | +2.29 (+2.29) ps | 5.31 ps |
| ff | 14, 0.4115 V, 38 | -7.35 (-7.33) ps | -0.80 (-0.78) ps | 6.55 ps |
| ss | 0, 0.324 V, 34, out high 24 ps | -4.69 (-6.29) ps | +3.53 (+7.67) ps | 3.54 ps |
| ss_cold | 1, 0.3673 V, 34, out high 25 ps | -5.29 (-6.47) ps | +3.87 (+8.17) ps | 3.93 ps |

At tt and ff the slice before the change (-5.28 and -7.35 ps) reads close to the closed loop (|e|
5.31 and 6.55 ps); the delay shifts e by +7.56 ps at tt and +6.55 ps at ff; at ss, N = 24 by +8.2 ps (+14.0 ps on clk_out), not the 14 ps
that the band-8 slice gave at ss, and at ss_cold by +9.2 ps (+14.6 ps on clk_out): the mux's
sensitivity to `fb`'s timing depends on the band. At ss and ss_cold, bands 0 and 1, the slice's
assumptions do not hold well (out is high 23 to 25 ps, not 39 ps, and the ideal sel then rises
only 7 to 19 ps before the reference), so e and e on clk_out part by 4 ps there: those figures
are the least certain.

Doubled wire load (the same slices with `.param cwire=0.30f` in the corner's header, at the same
band, control and code; the ring then runs a little slower than 6 GHz there, so these are the
shift's check, not the loop's figure): tt e -7.77 before, +3.63 ps with the kept cut (shift
+11.4 ps, against +7.56 ps at 0.15 fF: the delay's small inverters carry the wire); ff -9.83
before, -0.09 ps with the kept cut (shift +9.74 ps).

**Fix** (circuits/pfd.sp): the reference delay of the last row of the tries, ref -> two slvt
inverters -> the UP cell, about 8.2 ps of shift in e at tt.

**Hand-back bench with the kept cut** (`signoff sim signoff/design.toml handback --corner C --at
ndiv=N --out build/sp-hb-C-N`, 2026-12-20, on a machine at a load of about 11). The bench holds
the control where e_k is near zero and has the PFD only as a load, so its spur is that of e = 0
and does not show the PFD's shift; what it gives here is the first period's excess F at each
corner (the residue that e should cancel), the PFD's dn after up at e = 0, and the window's
slack with the reference delay's load on ref:

| corner, N | band, control | F (first period) | settle (cycles differ by) | spur at e = 0 | PFD dn after up at e = 0 | slack / margin | slow ring |
|---|---|---|---|---|---|---|---|
| tt, 24 | 6, 0.3802 V | +2.82 ps | 0.78 ps | -34.58 dBc | -0.71 ps (+6.64 before, handback-sharp-release.md) | 52.0 / +2.1 ps | caught |
| ss, 24 | 0, 0.3240 V | +5.68 ps | 0.18 ps | -28.42 dBc | -3.23 ps | 56.2 / +6.3 ps | missed (reference 4.3 ps before sel) |
| ss_cold, 24 | 1, 0.3673 V | +4.09 ps | 0.25 ps | -30.81 dBc | -1.79 ps | 57.3 / +7.5 ps | caught |
| ff, 24 | 14, 0.4115 V | alternates | 18.87 ps | not a result (-58.09 dBc over an alternating pair) | -0.17 ps | 53.3 / +3.5 ps | caught |
| tt, 16 | 14, 0.3832 V | alternates | 18.26 ps | not a result (-59.87 dBc) | -0.74 ps (+6.18 before) | 78.8 / +30.1 ps | caught |
| ss, 16 | 6, 0.3374 V | +2.64 ps | 1.53 ps | -38.80 dBc | -3.70 ps | 74.4 / +25.7 ps | caught |
| ss_cold, 16 | 6, 0.3605 V | +2.09 ps | 0.28 ps | -39.86 dBc | -0.23 ps | 83.7 / +34.9 ps | caught |
| ff, 16 | 27, 0.4150 V | - | - | - | - | - | bench failed: its second search run measured 2 reference cycles with 16 and 2 output periods (e_k -102.4 / +69.0 ps in the first run) |

The tt, N = 16 ring alternates from cycle to cycle at a fixed control with the circuits before
this change as well (the same bench on a copy of the tree at commit "README: the wall time of the
CI run ...": settle 18.13 ps, first period +0.46 ps over the pair, PFD dn after up +6.18 ps,
/tmp/sp-b0/build/hb-tt-16, not kept, 2026-12-20): the reference delay, which the bench's ideal reference
drives, does not cause it (pending row injection-handback). The ff, N = 16 run fails the same
way on that copy (run 1: 2 measured cycles, counts 16 and 2; /tmp/sp-b0/build/hb-ff-16, not kept,
2026-12-20): the bench's search, not this change.

At ss, N = 24 the hand-back alone, at e = 0, already fails the spur (F = +5.7 ps): there the
positive e that the reference delay gives is what brings it under -30 dBc. At ff, N = 24 the ring
still alternates at a fixed control (pending row injection-handback), so F is not measured there.

**The trade-off chosen.** The spur is binding, static_phase a stretch row: the delay puts e
positive at every corner where it was measured, near the first period's excess F rather than at
zero, so that the injected period's deviation cancels most of F. Predicted spur from the kept
cut's e at each operating point (the slices above) and the hand-back bench's F at e = 0
(benches/blocks/spur_pattern.py's pattern, `spur(pattern(N, F, e))`, 2026-12-20; the same
calculation with e = 0 gives -34.9, -28.7 and -31.6 dBc at tt, ss and ss_cold, N = 24, against
the hand-back bench's -34.58, -28.42 and -30.81 dBc):

| corner, N = 24 | F | e (e on clk_out) | predicted spur | with e = 0 |
|---|---|---|---|---|
| tt | +2.82 ps | +2.29 ps | -45.7 dBc | -34.9 dBc |
| ss | +5.68 ps | +3.53 (+7.67) ps | -36.1 (-35.4) dBc | -28.7 dBc |
| ss_cold | +4.09 ps | +3.87 (+8.17) ps | -43.8 (-31.0) dBc | -31.6 dBc |
| ff | not measured (alternates) | -0.80 ps | -32.4 / -30.3 / -28.6 dBc for F = 3 / 4 / 5 ps | -34.4 / -31.8 / -29.8 dBc |

A static phase of zero would meet the stretch row and fail the spur at ss, N = 24 (F = 5.7 ps);
the kept cut meets the stretch row (|e| <= 4 ps) at tt and ff, on the slices, and gives it up at
ss and ss_cold on clk_out if those figures hold (7.7 to 8.2 ps). At ff, N = 24 the margin is the
thinnest: e is still slightly negative there, and F is unknown while the ring alternates; a longer
delay would help ff and push ss and ss_cold on clk_out beyond the spur's upper edge (about F +
4.5 ps).

**The closed loop with the kept cut** (`signoff sim signoff/rotrak.toml loop --corner tt --at
ndiv=24 --out build/sp-loop-tt24`, 2026-12-20, 01:04 to 02:13 UTC, on a machine at a load of
about 11; presets band 6, +2.07 %, pump code 30, trim code 12; one closed run, 197.0 k time points,
45.7 min): locked = 1 (in lock 46.1 ns after release), spur -44.74 dBc (-24.20 dBc in the CI run
of 2026-12-19), static_phase 1.66 ps (5.31 ps), power 0.380 mW (0.381 mW), hand-back pattern
+2.85 ps at position 0, -0.01 to -0.07 ps for the middle periods, -2.25 ps for the injected
period (+4.09, about -0.4 and +4.86 ps before): the injected period now cancels most of the first
period's excess, as the slice at this operating point (e = +2.29 ps) and the pattern's spur
(-45.7 dBc) had it. step_match 27.09 % (21.82 % in the CI run; limit 20 %): after the 20 ps
step the transistors' phase read 0.89, 25.49, 17.92, 21.24, 20.11, 20.60 ps in cycles 0 to 5
(model 0.84, 20.07, 20.44, 20.90, 21.26, 21.45 ps), the alternation of loop-step-alternation.md,
now 5.42 ps in cycle 1. Likely cause, not separated in this stop: with e positive the reference,
and with it the select gate's release (timed by ref and out), comes earlier against `fb`'s fall,
and a release before `fb` falls lets more of the cycle's error into the next
(handback-early-release-alternation.md); the step row was failing before and fails by more now.
Not run: the loop at the other corners and at N = 16, and at the doubled wire load.
