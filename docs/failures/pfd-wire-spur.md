# The spur at ss and ss_cold, N = 24 fails with the doubled wire loads

**What failed.** `make wire` on 8a9376a (`signoff run signoff/rotrak.toml -D wire_ff=0.30 -j 8`,
2026-12-21 01:15 to 02:35 UTC; the same figures in make wire on 55ba5ed, 06:49 to 07:50 UTC): spur -26.59 dBc at ss, N = 24 and -29.28 dBc at ss_cold, N = 24
against -30 (-34.11 and -44.26 at 0.15 fF in the CI run on the same commit). Lock, step_match and
the other six spurs (-32.15 to -36.29 dBc) are met there.

**What moved.** The static phase rises at every corner-mode with the load (ss, N = 24 2.13 ->
3.77 ps, ss_cold, N = 24 0.06 -> 3.27 ps, ss, N = 16 2.70 -> 5.24 ps); in the first run's loop logs
(a387edb) the period before the injected edge grew from +2.4 to +3.7 ps at tt and +2.8 to +5.3
ps at ss, N = 16. The spur follows the static phase: the loop settles where the PFD and pump's
charge is zero, and that point moves against the ring's natural edge when every local net of the
PFD, the select gate and the ring carries twice the wire load.

**Cause.** Split on the mismatch bench's nominal slice (seed 0, N = 24), with the presets held
at the 0.15 fF run's (ss: band 1, code 32, control 0.3367 V; ss_cold: band 1, code 21, 0.3146 V;
tt: band 6, code 30, 0.3812 V from the bench's docstring), each group's `Cw_` lines at 0.30 fF and
every other net at 0.15 fF (a design driver around mismatch.calibrate and solve_seed, 2026-12-21: build/split/split.py in the worktree of branch spur, not committed; its per-run folders and results.txt beside it).
Move of z (the zero-charge fb - ref time) against the 0.15 fF slice, in ps:

| loaded at 0.30 fF | ss | ss_cold |
|---|---|---|
| everything | -4.18 (e -2.83) | -4.06 (e -2.37) |
| PFD's own nets | -1.30 | -1.19 |
| of them: UP cell (ux ua uy uz ubi) / DN cell (dx da dy dz dbi) / dnx / reset (rx rst) | -1.11 / +0.33 / -0.65 / +0.23 | -1.15 / - / - / - |
| PFD outputs up, upb, dn, dnb | -1.04 | -0.84 |
| pump, all nets / only Cw_ua, Cw_da | -0.53 / -0.51 | -0.73 / - |
| ring (ring.sp, starved_inv, inj_mux, cap_bank, out, fb) | -1.22 (c_ring - c_ref +1.46) | -1.51 (+1.76) |
| sel_gate, sel, last | -0.15 | -0.11 |
| lock_sense; bias, divider, outbuf | +0.03; 0.00 | +0.03; 0.00 |

The groups add up (ss: -4.21 against -4.18). The PFD (its nets and its output nets) moves z by
2.3 ps and e by 2.4 ps at ss; the pump's off-edge balance (ua, da) by 0.5 ps; the ring's loads move
z and c_ring - c_ref nearly together (e +0.24 ps). So most of the move is the PFD's delays growing
with a wire load that is a large share of its 1- to 4-fin nodes, and the UP cell (the cell that
sets last in lock, fb leading ref by about 16 ps) most. A reset two inverters longer did not help
(ss_cold z -15.05 -> -19.05 ps).

**Attempt 1** (branch spur, commit 0f55702; not merged into main). The PFD at twice every
device's width (its circuits/pfd.sp), so that the wire loads are half the share of its nodes.
Same slice and presets:

| corner | z 0.15 / 0.30 fF | e 0.15 / 0.30 fF | before: z, e |
|---|---|---|---|
| ss | -14.49 / -17.52 | -2.76 / -4.42 | -16.40 / -20.58, -4.80 / -7.63 |
| ss_cold | -15.05 / -18.21 | -1.37 / -2.82 | -15.93 / -19.99, -2.33 / -4.70 |
| tt | -13.66 / -16.04 | -2.73 / -3.85 | -14.59 / -17.92, -3.77 / -5.84 |

The move of e falls from -2.83 to -1.66 ps (ss) and -2.37 to -1.45 ps (ss_cold) and -2.07 to -1.12
ps (tt), and e at 0.30 fF lies nearer zero than the first cut's at 0.15 fF at ss and ss_cold (tt:
about the same). What remains of the move is the ring's and the pump's share and half the PFD's.

The loop bench with it (`signoff sim signoff/rotrak.toml loop --corner C --at ndiv=N -D
wire_ff=W` in the branch's worktree, 2026-12-21 04:45 to 05:32 UTC, beside five other
simulations):

| run | spur (dBc) | static phase (ps) | first period after the injected edge (ps) | injected period (ps) |
|---|---|---|---|---|
| ss, N = 24, 0.30 fF | -29.60 (main: -26.59) | 1.15 (3.77) | +4.07 (+3.24) | +1.54 (+4.20) |
| ss_cold, N = 24, 0.30 fF | -31.46 (-29.28) | 1.44 (3.27) | +3.42 (+2.73) | +1.17 (+3.07) |
| ff, N = 16, 0.15 fF | the closed run fell into the step trap at 5 ps and again at its 3.33 ps retry (0.23 ns, node b0): no figures | | | |

So the static phase falls to about a third at both corners, but at ss the ring's first period
after the injected edge grows and keeps the spur 0.4 dB over the limit; and the changed circuit
moves the kit's chaotic step trap so that the ff, N = 16 run fails (main's loop now retries at
4.0 ps, not run with this change). Not merged; not run: the PFD and PFD + pump block benches,
N = 16 at 0.30 fF, the other corner-modes at 0.15 fF (signoff/pending, wire-0.30-spur, attempt
1 of 3).
