# pfd: a full-scale replica of the mux path on both inputs (the spur's attempt 3 at 0.30 fF)

**What was tried.** The rows wire-0.30-spur and wire-0.30-static-phase (the spur at ss and
ss_cold, N = 24 and the static phase at 0.30 fF; pfd-wire-spur.md): the static phase is e = z +
(d_ring - d_ref), and with the doubled wire loads z moves by more than the mux's path difference.
Attempt 3 puts in front of each PFD cell a full-scale copy of the mux path that its edge stands
for (circuits/pfd.sp, "Front end"): the always-on transmission gate (rvt 4 + 4 fins), the output
inverter (rvt 8 + 8), y's gate load (30 slvt fins, an inverter whose output is the cell's input)
and the wire load on each of those nets. The cells then compare the two edges as the mux passes
them, so the path difference and its move with the wire should be common to both inputs and the
cells see sharp edges only. 12 devices added (the PFD 30 -> 42). The half-scale copy of
pfd-zero-charge-point.md ("Tries") was the same idea at half the devices' width.

**Slice runs** (the mismatch bench's nominal slice at the loop's ss, N = 24 operating point of the
0.15 fF run in pfd-wire-spur.md: band 1, pump code 32, control 0.3367 V, seed 0;
`.venv/bin/python benches/blocks/static_slice.py --header H --band 1 --vctrl 0.3367 --code 32
--out DIR [--pfd FILE]`, H an ss loop run's header.spice with `cwire` at 0.15f or 0.30f, FILE the
variant; two runs at a time, 40 s each, 2026-12-21 18:40 to 19:00 UTC). e is at clk_out; z and
e in ps:

| PFD | z 0.15 / 0.30 fF | e 0.15 / 0.30 fF | move of e |
|---|---|---|---|
| main (no front end) | -16.39 / -20.57 | -4.60 / -7.48 | -2.88 |
| front end, load copy 15 + 15 (P + N) | -16.52 / -19.95 | -4.17 / -6.11 | -1.94 |
| load copy 22 + 8 | -15.74 / - | -3.42 / - | |
| load copy 26 + 4 | -14.86 / -18.23 | -2.49 / -4.36 | -1.87 |
| load copy 28 + 2 | -14.19 / -17.49 | -1.77 / -3.62 | -1.86 |
| 28 + 2, the PFD's own wire loads held at 0.15 fF | - / -16.95 | - / -3.10 | -1.33 |
| 28 + 2, only the front end's wire loads at 0.30 fF | - / -17.18 | - / -3.28 | -1.51 |
| 28 + 2 and the dn gate 4 + 4 (kept) | -13.70 / -16.74 | -1.26 / -2.82 | -1.56 |

tt (band 6, code 30, 0.3812 V, 0.15 fF), load copy 26 + 4: z -12.92, e -1.59 ps.

- A copy that trips at mid swing (15 + 15) answers the slow fb edge later than the mux does:
  d_ring - d_ref is 12.33 ps in the mux, and the copy's z says 16.5 less the cells' own offset.
  The mux's path ends in the first starved stage, whose PMOS turns on near the top of y's fall;
  a load copy with a strong PMOS (28 + 2) trips there too and took 2.4 ps off e.
- With the front end the wire move of e falls from -2.88 to -1.56 ps at ss; what is left lies
  outside the PFD's own nets (-1.33 ps with them held at 0.15 fF): the PFD's output nets and the
  pump's ua / da, which the front end does not reach, and the ring's.
- The PFD + pump bench (benches/blocks/pfd_cpump.sp, ideal equal edges, ss header at 0.15 fF; two
  runs at a time, 18:44 to 18:56 UTC, 9.8 and 11.5 min) reads the same zero with and without the
  front end (15 + 15 cut, dn gate 2 + 2): code 17 +1.530 / +1.528 ps, code 8 +7.06, code 40
  -1.66: identical edges pass identical copies, so that bench does not see the front end.

**Loop runs** (`signoff sim signoff/rotrak.toml loop --corner C --at ndiv=N [-D wire_ff=0.30]
--out build/fe-...` on branch i18-fe, two at a time beside four to six other simulations,
2026-12-21). "sharp": the front end as above; "soft": with Cs_ri, Cs_fi (2 fF) added after the ff
run below. The ss runs ended their closed run in lock and then stopped on the bench's reference
grid premise, which read the core's ref pin (0.64 / 0.81 ps behind the source at ss, 0.15 / 0.30
fF, through the clock buffer's resistance; fixed on main since, by checking the source node and
the pin's lag); their closed raw files are removed before that check, so their figures here are
read from the run's own cycles.csv and edges.csv with the bench's functions (lockmeas
cycle_errors, find_lock, static_phase_before; handback pattern_pp), and the spur with
lockmeas.spur_dbc on an ideal clock rebuilt from the rising edges (5 ps edges, falls at
mid-period; on main's ss, N = 24 run before refbuf it reads -34.01 dBc where that bench printed
-33.96). Power and step_match were not printed for them.

| run | UTC | spur (dBc) | static phase (ps) | first period F / injected (ps) | lock | step_match, power | closed run |
|---|---|---|---|---|---|---|---|
| ss, N = 24, 0.30 fF, sharp | 19:00 to 19:33 | -31.42 (rebuilt) | 1.38 | +3.66 / +1.13 | 1 | - | 128 469 points, 1571 s, 5 ps, no trap |
| the same on main (72288d2 with the loop bench's fix), that session's run | to 20:02 | -26.83 | 4.73 | +3.18 / +4.33 | 1 | 1.36 %, 0.2986 mW | 130 099 points, 1611 s, 5 ps, no trap |
| ss, N = 24, 0.15 fF, sharp | 19:00 to 19:42 | -42.16 (rebuilt) | 0.43 | +1.27 / +0.33 | 1 | - | trap at 5 ps (10.03 ns); 156 863 points, 1959 s at 4.0 ps |
| ss_cold, N = 24, 0.30 fF, sharp | 19:36 to 20:16 | -33.88 | 0.87 | +2.77 / +0.68 | 1 | 1.68 %, 0.3104 mW | trap at 5 ps (2.02 ns); 153 833 points, 2100 s at 4.0 ps |
| ff, N = 16, 0.15 fF, sharp | 19:42 to 19:48 | - | - | - | - | - | trap at 5 ps (47.53 ns) and again at 4.0 ps (2.02 ns): the run fails |
| ff, N = 16, 0.15 fF, soft | 20:00 to 20:05 | - | - | - | - | - | trap at 5 ps (4.17 ns) and again at 4.0 ps (2.019 ns, the same instant as sharp): the run fails |
| tt, N = 24, 0.15 fF, soft | 20:16 to 20:47 | -42.50 | 0.17 | +0.32 / +0.03 | 1 | 2.52 %, 0.4047 mW | 130 927 points, 1560 s, 5 ps, no trap |
| the same on main (72288d2), that session's run | 18:34 to 19:08 | -40.66 | 2.27 | +0.27 / - | 1 | 3.24 %, 0.3803 mW | 130 927 points, 1771 s, 5 ps, no trap |
| ff, N = 16, 0.15 fF, main's PFD (this branch's tree with main's pfd.sp) | 20:17 to 20:52 | -36.07 | 3.96 | +0.20 / +3.73 | 1 | 10.07 %, 0.5256 mW | trap at 5 ps (11.11 ns); 156 468 points, 1641 s at 4.0 ps (trap_retries 2) |

Before refbuf (make wire on 55ba5ed; pfd-wire-spur.md): ss, N = 24 -26.59 dBc and 3.77 ps,
ss_cold -29.28 dBc and 3.27 ps at 0.30 fF; ss at 0.15 fF -33.96 dBc (main's run before refbuf,
static phase 2.53 ps read as above).

- The front end meets the spur at ss and ss_cold, N = 24 at 0.30 fF (-31.4 and -33.9 dBc against
  -30) and brings the static phase to 0.4 to 1.4 ps there; what is left of the spur at ss,
  0.30 fF is the first period after the injected edge (F +3.66 ps), not e.
- The kit's step trap: every run but ss at 0.30 fF fell in at 5 ps (node ref named), three of
  the four 17 to 26 ps after a reference edge, where the front end's load copy drives its 1 ps
  edge into the UP cell (ff, N = 16 at 47.53 ns, 1.5 ns after one); ff, N = 16 fell in again at the 4.0 ps retry, 19 ps after the first reference
  edge, which fails that run (the risk named in pending, step-trap). The soft cut slows that
  edge to a few ps (slice at ss, 0.15 fF: e -1.61 ps against -1.26 sharp); it moved the 5 ps
  trap (47.53 -> 4.17 ns) and not the retry's (2.019 ns both times), so the cells' input edge is
  not what sets the retry's trap.
- The ff, N = 16 run with main's PFD in the same tree ran its whole retry at 4.0 ps, so the
  retry's trap at 2.019 ns comes with the front end (not with refbuf).
- Power: +0.024 mW at tt, N = 24 (0.4047 against 0.3803 mW): the fb copy switches every ring
  period.
- Cost: 12 devices more in the core (434 -> 446). Where the run does not trap, the same points
  and time as main (ss, 0.30 fF: -1.3 % points, -2.5 % time, both beside other runs); a trapped run
  runs at 4.0 ps: +25 % points at ss, 0.15 fF against main's 5 ps run before refbuf (125 749
  points, 1597 s), plus the trapped start.

**Verdict.** The front end helps the spur and the static phase where it ran (ss and ss_cold at
0.30 fF met, tt and ss at 0.15 fF better than main), and it cannot be merged as it stands: the
ff, N = 16 closed run falls into the kit's step trap at its retry, which fails the run (with and
without the 2 fF on the cells' inputs). Not run: ss, ss_cold and ff at N = 16, ff at N = 24, tt at
N = 16, the 0.30 fF runs but ss and ss_cold at N = 24, the soft cut at ss and ss_cold, the
mismatch bench, lock_sense's block bench (its flags take the PFD's up and dn, whose timing the dn
gate's size moves). The UP and DN output stages are not made identical: upb must be an even
number of inversions from the cell's active-low node and dn an odd number, so with this pump one
side keeps a non-inverting stage (the dn gate).

## Merged, with the select gate's selm (attempts 2 and 3 together)

**What was run.** Branch i18-fe merged onto main d7fcee5 (the mux's own select line selm, the
comparison sign ld_cmp, the closed run's trap chain 5 -> 4.0 -> 3.33 ps), branch i18-fe2;
`signoff sim signoff/rotrak.toml loop --corner C --at ndiv=N [-D wire_ff=0.30] --out build/fe2-...`,
seven runs and the mismatch bench at once on the 8 cores, 2026-12-21 23:49 UTC to 2026-12-22
00:26 UTC:

| run | spur (dBc) | static phase (ps) | step_match (%) | power (mW) | closed run |
|---|---|---|---|---|---|
| tt, N = 16, 0.15 fF | -60.31 | 1.09 | 7.14 | 0.3850 | 5 ps, no trap |
| ss, N = 16, 0.15 fF | -42.21 | 1.98 | 6.58 | 0.2996 | 5 ps, no trap |
| ff, N = 16, 0.15 fF | -44.52 | 1.49 | 11.65 | 0.5476 | trap at 5 ps (6.02 ns) and 4.0 ps (2.019 ns, node ref), whole run at 3.33 ps |
| ff, N = 24, 0.15 fF | -43.30 | 1.25 | 7.08 | 0.5625 | trap at 5 ps (2.16 ns) and 4.0 ps (18.0 ns, node ref), whole run at 3.33 ps |
| ss, N = 24, 0.30 fF | -41.68 | 2.11 | 1.89 | 0.3274 | 5 ps, no trap |
| ss_cold, N = 24, 0.30 fF | -42.25 | 0.40 | 1.63 | 0.2821 | 5 ps |
| ff, N = 16, 0.30 fF | -39.52 | 1.94 | 16.16 | 0.5637 | 5 ps, no trap |

Against main (CI run on 4792cb3 at 0.15 fF; the unfinished make wire on 4792cb3 at 0.30 fF): the
spur -32.37 dBc at ff, N = 24 and -30.63 dBc at ss, N = 24, 0.30 fF become -43.30 and -41.68; the
static phase 4.18 ps at ss, N = 16 and 5.59 ps at ss, N = 24, 0.30 fF become 1.98 and 2.11. With F
near zero (selm) and e near zero (the front end) the spur's two causes are both small.

The ff, N = 16 run at 0.15 fF falls into the trap at 4.0 ps at the same instant as before the
merge (2.019 ns), and its 3.33 ps run, the chain's third, ends: the run that could not be merged
before the chain had a third step now passes. Both ff runs lose their trapped runs early (at most
18 ns), so their closed runs cost one 3.33 ps run each (26.1 and 28.3 min of simulation beside
seven other runs).

The mismatch bench (`signoff sim signoff/rotrak.toml mismatch --corner tt`): static_phase_mismatch
12.33 ps (|mean| 0.54 ps, sigma 3.93 ps; 18.35 ps and sigma 5.21 ps on main), the nominal slice's e
-1.10 ps, 5 of 20 seeds missing -30 dBc by their own e and F (7 on main), the worst -27.08 dBc. Its
first run stopped on the bench's closing premise (docs/failures/mismatch-closing-out-tail.md).

**Not run before the merge:** tt, ss and ss_cold at N = 24 and ss_cold at N = 16 at 0.15 fF, the
other 0.30 fF corner-modes, the osc bench (fb now drives the copy's gate too); the CI run and
make wire on the merged commit run them.

**In CI and make wire** (`.ci/run` and `make wire JOBS=6` on clean clones of 0457ba5, 2026-12-22
00:29 to 01:10 and 01:11 to 02:00 UTC; README, "Results"): lock at all eight corner-modes at both
loads; spur -37.66 to -60.31 dBc at 0.15 fF and -38.35 to -47.98 dBc at 0.30 fF; static phase 0.53
to 1.98 ps and 0.40 to 2.90 ps; step_match at most 11.65 and 16.16 % (ff, N = 16); the osc bench
within its limits at both loads; static_phase_mismatch 12.33 and 16.41 ps.

## Moved from the comments of circuits/pfd.sp (2026-12-22)

The circuit now gives the front end's topology and each size's present reason; this history
was in its comments:
- The load copy is an inverter with y's gate fins, so the cells get a sharp rising edge; the
  cells' threshold-to-time gain then acts on sharp edges only.
- No reference delay: a two-inverter delay on ref, there while the ring handed back late, put
  the injected edge 5 to 10 ps early once the ring's keepers (ring.sp) had removed that lateness,
  and was taken out (pfd-delay-after-keepers.md).
- Cs_ri, Cs_fi (2 fF) were added where the kit's step trap fell at the loop's 5 ps step (ff,
  N = 16); they moved that trap but not the one at the 4.0 ps retry, so they are not the trap's
  fix; they were kept because every run of this design (the CI run and make wire) was made with
  them. The comment now gives their present reason (the cells' input edges of a few ps, equal on
  both inputs). They also make fi fall late after sel's rise: pfd-dn-arming-race.md.
- "The rest (precharge devices, P(sel), NOR NMOS) 1 fin; the reason is not recorded": the
  comment now gives a design reason for each (the precharge devices changed with the DN cell's
  arming, pfd-dn-arming-race.md).
