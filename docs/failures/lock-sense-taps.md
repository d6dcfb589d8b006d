# lock_sense: the window's centre followed the PFD's tap skew, and its width moved with cscale

**Seen** (the issue of 2026-12-23 on main at c11382d, item 3). The block bench's
thresholds from the zero-charge point missed +-10 +- 3 ps at four of the eight corner-loads (ss at
both loads, ss_cold at 0.30 fF and ff at 0.15 fF; docs/failures/lock-sense-sample-before-precharge.md,
"On main"). The window's centre, (up + dn) / 2 from the zero-charge point, lay at -1.96 to -2.80 ps
at ss and ss_cold and +0.66 to +1.05 ps at ff; its half-width grew 1.74 times from ff, 0.15 fF
(7.53 ps) to ss, 0.30 fF (13.08 ps). Attempts 1 and 2 of this aim changed Cm only.

**Cause.**
- The centre. With two identical channels the window centres where the two latch nodes, gu and
  gd, fall together. lock_sense took up one inverter after the PFD's cell node ubi and dn one
  inverter plus the always-on transmission gate after dbi, so it centred where up and dn reach
  its pins together, a point that no other block uses. A probe on the bench's deck (below) gives
  gd's fall minus gu's at the zero-charge point, x: the centre lies at -x. On main (PFD and pump
  of c11382d) x was +2.10 ps at ss and -1.24 ps at ff (0.15 fF): dn's rise minus up's at the
  pins, +2.02 and -1.34 ps, plus the latch's answer to dn's slower edge (0.1 ps). That skew is
  the sum of the dn gate's delay (3.0 ps at ss, 1.7 ps at ff) and where the pump balances against
  the PFD's first inverters (dnx minus up at zero charge: -0.98 ps at ss, -3.07 ps at ff).
- The width. tau was set by Cm, an ideal capacitor scaled by cscale (1.10 at ss and ss_cold, 0.90
  at ff): on top of the gates' own spread, Cm's share of tau spread another 22 % from ff to ss.

**Fix** (circuits/lock_sense.sp).
1. Matched taps: the UP channel takes up through a copy of the PFD's dn gate (rvt 4 + 4 fins,
   gates tied on; node upt), so both channels' inputs are an inverter plus a gate from their
   cells, with edges of one kind. The window then centres where the PFD's two cells fire together
   (up and dnx at the same time), which is where a pump whose UP and DN switches both take their
   drives one stage after up and dnx balances (branch i29-pump's steering pump: UP steered by upb
   and a gate copy of up, DN by dn and dnb).
2. tau from a gate load on mX in place of Cm: an slvt nmos of 2 fins and an slvt pmos of 1 fin
   with source and drain on their rails. It moves with the process as the gates that drive it do,
   not with cscale.

**Runs.** Probe (a scratch script on the bench's own deck and Bench class, not committed: the
bench's pilots, then one run of seven cycles 3 ps apart about the pilots' zero-charge point,
every PFD output and lock_sense's latch nodes saved; x and the zero-charge point fitted over the
seven cycles; 0.15 fF, 2026-12-23 05:46 to 06:45 UTC). Centre = -x, ps from zero charge:

| lock_sense taps | PFD | pump | ss | ff |
|---|---|---|---|---|
| main's (up and dn as they come) | main | main | -2.11 | +1.26 |
| matched (gate copy on up) | main | main | +1.19 | +3.02 |
| matched | main | i29-pump 73e324f | -6.99 | -7.10 |
| matched | i29-pfd 0b2a04e | main | -0.24 | +2.22 |
| matched | i29-pfd 0b2a04e | i29-pump 73e324f | -7.26 | -8.21 |
| matched | i29-pfd 0b2a04e | i29-pump 179e492 | -2.39 | -3.51 |

With main's taps the centre follows the pump's balance against the PFD's outputs and the dn gate's
delay, which move apart over the corners (a spread of 3.4 ps from ss to ff). With matched taps
and a steering pump the centre's spread over ss and ff is 0.1 to 1.1 ps, and what is left is a
common offset: the pump's own zero-charge point against the PFD's cells (dnx minus up at zero
charge, +1.7 ps at ss and +3.2 ps at ff on 179e492), which lock_sense cannot see and which moves
the loop's static phase alike. On main's pump (switches in the sources, UP on upb, DN on dn) the
matched taps leave a centre of +1.2 to +3.0 ps: main's pump balances 1 to 3.6 ps away from the
cells' coincidence, more at ff.

Width: lock_sense alone with ideal inputs (a scratch deck: up and dn from PWL sources with 5 and
9 ps edges, sel 200 ps before, the flags read per window over dn - up in 0.5 ps steps; its
half-widths lay within 0.1 ps of the bench's on main's circuit: 9.00 / 12.00 / 10.25 / 7.50 ps
at tt / ss / ss_cold / ff against the bench's 9.06 / 12.04 / 10.17 / 7.53). Half-widths, ps:

| load on mX | tt | ss | ss_cold | ff | ss / ff |
|---|---|---|---|---|---|
| Cm 0.17 fF x cscale (main) | 9.00 | 12.00 | 10.25 | 7.50 | 1.60 |
| rvt nmos 2 + pmos 2 fins | 9.00 | 11.25 | 9.25 | 8.00 | 1.41 |
| slvt nmos 2 + pmos 2 fins | 9.50 | 11.50 | 9.75 | 8.50 | 1.35 |
| rvt nmos 4 fins | | 10.50 | | 7.50 | 1.40 |
| rvt pmos 4 fins | | 12.00 | | 8.50 | 1.41 |
| rvt nmos 1 + pmos 1 fin, l = 40 nm | | 10.50 | | 7.50 | 1.40 |

With the gate copy on up (both inputs' edges 9 ps), at the two extremes, ss at 0.30 fF and ff at
0.15 fF: slvt 2 + 2 fins 12.75 / 8.50 ps, slvt nmos 2 + pmos 1 11.75 / 8.00, slvt nmos 1 + pmos 2
11.75 / 8.00, rvt 2 + 2 12.25 / 8.00. The cut takes slvt nmos 2 + pmos 1: both extremes about
1 ps inside 7 .. 13 ps, so the thresholds hold for a centre within about +-1 ps of the zero-charge
point.

The block bench's figures on this cut are in "Bench runs" below.

**What the header said before** (moved here): the 4-fin set was chosen because 2-fin stacks left
gd falling 1.1 ps later after dn than gu after up (dn's slower edge through the PFD's gate); Cm was
set so that ss and ff lay about equally far outside +-10 +- 3 ps (attempt 2); the runs behind the
earlier cuts are in lock-sense-real-edges.md, lock-sense-sel-release-margin.md and
lock-sense-design-runs.md.

## Bench runs

`signoff sim benches/design.toml lock_sense --corner C [-D wire_ff=0.30] --out build/S3-C-W` on
branch i29-ls at a9104f8 (this cut merged with i29-pfd at 1bfb05a: the PFD's DN cell armed in the
window, its reset from the output stages; main's pump), 2026-12-23, two at a time: ff 0.15 and
ss 0.30 07:00 to 07:09 UTC, tt 07:09 to 07:15, ss 0.15 and ss_cold 0.30 07:15 to 07:21, ss_cold
0.15 and ff 0.30 07:21 to 07:29 (the last three pairs on 061b971, which adds a line to a note only).
Thresholds from the zero-charge point, ps:

| corner, load | ld_up above | ld_dn below | centre | half-width | latch skew at zero | zero charge (dt) | hysteresis up / dn | premise (least) | aim |
|---|---|---|---|---|---|---|---|---|---|
| tt, 0.15 fF | +9.51 | -7.71 | +0.90 | 8.61 | -1.05 | -14.99 | 0.47 / 0.04 | 43.6 | met |
| tt, 0.30 fF | +10.78 | -8.18 | +1.30 | 9.48 | -1.32 | -16.59 | 0.81 / 0.03 | 55.2 | met |
| ss, 0.15 fF | +10.76 | -10.72 | +0.02 | 10.74 | -0.05 | -19.85 | 0.64 / 0.02 | 60.7 | met |
| ss, 0.30 fF | +12.69 | -10.84 | +0.92 | 11.77 | -0.93 | -22.43 | 1.17 / 0.38 | 75.7 | met |
| ss_cold, 0.15 fF | +9.08 | -8.86 | +0.11 | 8.97 | -0.18 | -24.16 | 0.32 / 0.27 | 83.8 | met |
| ss_cold, 0.30 fF | +10.56 | -8.83 | +0.87 | 9.69 | -0.93 | -27.48 | 0.71 / 0.13 | 92.5 | met |
| ff, 0.15 fF | +9.45 | -5.70 | +1.87 | 7.58 | -1.94 | -10.85 | 0.39 / 0.01 | 15.4 | missed (DN) |
| ff, 0.30 fF | +10.84 | -6.31 | +2.27 | 8.57 | -2.31 | -12.07 | 0.39 / 0.01 | 23.8 | missed (DN) |

Every run: hold_ok 1, ld_cmp changed in all 76 windows, no flag unresolved at 800 ps, every
clock sampled its latch node before that node's precharge began (premise, least margin 15.4 ps at
ff, 0.15 fF), 14 transients, 5.9 to 8.2 minutes. The aim +-10 +- 3 ps is met at six of the eight
corner-loads (four on main before) and missed on the DN side at ff at both loads. The centre lies
at minus the latch skew within 0.16 ps everywhere. Against main's cut (the note above): the
centre's spread over the eight corner-loads fell from 3.85 ps (-2.80 to +1.05) to 2.25 ps (+0.02
to +2.27), the half-width's from 1.74 times (7.53 to 13.08 ps) to 1.55 times (7.58 to 11.77 ps).
What is left at ff is the pump: main's pump (switches in the sources, UP on upb, DN on dn)
balances 2 to 3 ps away from where the PFD's cells fire together at ff, less at ss (the probes
above), and no one half-width puts ff's DN side above 7 ps (it needs 7 + 1.87 = 8.87 ps at ff,
0.15 fF) while ss, 0.30 fF stays within 13 - 0.92 = 12.08 ps: a ratio of 1.36 against the 1.55
that the gates give.

Bench changes made for these runs (benches/blocks/lock_sense.py): the bisection ranges' outer
side 30 ps from the pilots' zero-charge point (40 before: at ff, 0.15 fF on i29-pfd's first commit
the range end put the ring so late that the select gate opened the window 1.5 ps after refc's
edge, and the window premise stopped the bench); cycles within 0.1 ps of one another in measured
dt are one point of the zero-charge line (two cycles at one target, after set-up cycles of either
sign, lay 0.02 ps apart with charges of +0.0017 and -0.0023 fC and stopped the bench with "the
pump's charge changes sign 3 times"); new figures latch_skew_at_zero_ps, centre_from_zero_ps,
half_width_ps.

The DN range's outer side went back to 40 ps after these runs (eb78de0): with i29-pump's pump at
ss its from-0 cycle, which follows a ring-late set-up cycle and lands up to 19.4 ps late, did not
reach the DN threshold from a 30 ps range end. In the eight runs above every range end read its
value and every bisection closed, so the narrower DN range changed no figure there.

**With i29-pump's pump** (pump-ready came at 07:22 UTC, after this task's 07:15 cut-off, so this
branch does not merge it): the same bench in a scratch worktree of this branch merged with
i29-pump at 4d59a4f (2026-12-23, two at a time, 07:29 to 07:43 UTC, DN range as above at 30 ps):
ff, 0.15 fF +4.43 / -10.71 ps (centre -3.14, half-width 7.57, zero charge -4.39 ps; missed on the
UP side); ff, 0.30 fF +7.51 / -9.22 ps (centre -0.85, half-width 8.36, zero charge -7.09 ps; met);
ss at both loads stopped on the DN range's end (the reason for eb78de0). With eb78de0's bench
(07:43 to 07:48 UTC): tt, 0.15 fF +5.93 / -11.44 ps (centre -2.76, half-width 8.68, zero charge
-9.40 ps; missed on the UP side); ss_cold, 0.30 fF +10.75 / -8.94 ps (centre +0.90; met); 07:48 to 07:53 UTC: ss, 0.15 fF +8.41 /
-13.05 ps (centre -2.32; missed on the DN side by 0.05 ps), ss, 0.30 fF +11.52 / -12.24 ps (centre
-0.36; met). Not run with that pump: ss_cold 0.15 fF, tt 0.30 fF. On it the window's centre lies
-3.1 to +0.9 ps from the zero-charge point, -2.3 to -3.1 ps at 0.15 fF: that pump balances 2 to
3 ps off the point where the PFD's cells fire together at 0.15 fF (it merged i29-pfd at 0b2a04e,
these runs carry 1bfb05a). That pump's zero-charge
point moves 2.7 ps with the wire load at ff, against 1.2 ps for main's pump, and lock_sense's
window does not move with it.

**Attempts on this aim** (thresholds within 7 .. 13 ps at all eight corner-loads): 1, Cm 0.26 fF;
2, Cm 0.17 fF (both in the note above: four of eight met); 3, this cut: matched taps and a gate
load for tau, six of eight met on i29-pfd's PFD and main's pump, ff missed on the DN side
(best: -6.31 ps at 0.30 fF, -5.70 at 0.15 fF).

## On main: main's PFD with the steering pump (2026-12-23)

Main keeps its PFD (the armed PFD of 1bfb05a falls into the kit's step trap in the ff loop:
docs/failures/pfd-dn-arming-race.md) and takes the steering pump (docs/failures/
cpump-steering-servo.md), so this cut was measured again on main's circuits: `signoff sim
benches/design.toml lock_sense --corner C [-D wire_ff=0.30] --out build/ls-C-W` in a worktree of
ff9fe52 (2026-12-23 08:40 to 08:51 UTC, fifteen design runs at once on eight cores). Thresholds
from the zero-charge point (up / dn), the window's centre and half-width, the latch nodes' skew at
zero charge and the zero-charge point itself, ps:

| corner | load | up / dn | centre | half-width | latch skew at zero | zero charge | aim |
|---|---|---|---|---|---|---|---|
| tt | 0.15 fF | +11.73 / -5.41 | +3.16 | 8.57 | -2.96 | -13.80 | missed |
| ss | 0.15 fF | +13.26 / -8.21 | +2.53 | 10.73 | -2.29 | -18.09 | missed |
| ss_cold | 0.15 fF | +12.40 / -5.83 | +3.28 | 9.11 | -3.12 | -23.38 | missed |
| ff | 0.15 fF | +9.59 / -5.66 | +1.97 | 7.62 | -1.81 | -8.09 | missed |
| tt | 0.30 fF | +14.32 / -4.55 | +4.88 | 9.43 | -4.57 | -16.24 | missed |
| ss | 0.30 fF | +16.07 / -7.46 | +4.31 | 11.77 | -4.10 | -20.98 | missed |
| ss_cold | 0.30 fF | - | - | - | - | - | no figure: the bench stopped ("the pump's charge changes sign 3 times over dt") |
| ff | 0.30 fF | +12.18 / -4.85 | +3.66 | 8.51 | -3.60 | -10.39 | missed |

Every run that reached its figures held (hold_ok 1). The window's centre lies +2.0 to +4.9 ps from
the zero-charge point (the latch skew at zero -1.8 to -4.6 ps): on main's PFD the steering pump
balances that far from the PFD cells' coincidence, on which the matched taps centre the window,
and the offset grows with the wire load (+1.7 ps from 0.15 to 0.30 fF at tt and ff). The aim is
missed at this design; attempt 3 of 3 (signoff/pending, lock-sense-thresholds). The ss_cold,
0.30 fF run stopped in the bench's zero-charge search, a bench limit of this design not mended.
