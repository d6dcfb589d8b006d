# The kit's step trap is not set off by the ideal bit sources: it is the simulator's, and every bench now retries it once the same way

**What failed.** "Timestep too small" stopped runs of every bench that simulates transistors:
the loop at ff (N = 16 at 13.4 ns, N = 24 at 0.2 ns, 5 ps max step, CI run of 2026-12-20), the
osc bench at several codes, and the ring measurement of the model's block benches (no retry
there: step_match had no figure at ss, 50 C, N = 24, "trouble with node vb4#branch"). The
nodes named were logic nodes (ld_up, ld_dn, xcore.xbias.ng) and ideal bit sources (vb4#branch,
vcal_en#branch, vr2#branch). The bits came from ideal DC or PWL sources on the core's pins,
where the specification (section 11) feeds clocks and data through a real source impedance with
real edges.

**Probe runs** (2026-12-20, 15:45 to 15:53 and 16:50 to 16:53 UTC, ngspice 45, one thread,
trap, on this branch's circuits at commit "README: the second CI run of this stop ..."
(83050fb); header of ff from
`signoff sim signoff/rotrak.toml filter --corner ff --out build/trap-hdr`, cells from
circuits/*.sp). DECK is the loop bench's closed-loop deck at ff, N = 16 written by
coredeck.core_deck (band 27, pump code 30, trim 27, the N = 16 window of fine steps around each
reference edge, release at 20 ns), its tran cut to `tran 1p 30n 0 MS uic`:

| variant | MS | result | named node |
|---|---|---|---|
| A: ideal bit sources (the decks before this change) | 5 ps | trap at 24.1875 ns | ld_dn |
| A with itl4 = 100 (ten times the Newton iterations a step) | 5 ps | trap at 24.1875 ns | ld_dn |
| A with KLU in place of Sparse 1.3 | 5 ps | trap at 4.1925 ns | ld_up |
| A with xmu = 0.4 (trap damped toward Euler) | 5 ps | trap at 4.0875 ns | ld_up |
| B: all 24 bit and enable pins behind 2 kOhm | 5 ps | trap at 4.1925 ns | b0 |
| C: behind the measured 1025 Ohm of the kit buffer (this change) | 5 ps | trap at 0.2725 ns | b0 |
| C | 3.33 ps | reached 30 ns (9331 points) | |
| C with chgtol = 1e-16 | 5 ps | trap at 13.604 ns | b0 |
| C with chgtol = 1e-17 | 5 ps | reached 30 ns (9940 points, 136 s) | |
| C with rshunt = 1e12 | 5 ps | trap at 4.1925 ns | b0 |
| C with method = gear | 5 ps | trap at 0.2775 ns | b0 |
| C with gmin = 1e-10 | 5 ps | trap at 0.2725 ns | b0 |
| C with the supply's ramp drawn with a corner every 5 ps | 5 ps | trap at 4.1925 ns | b0 |

At 4.1925 ns (A with KLU, every node saved) the nodes that move most over the last 5 ps step
are the PFD's DN output stage (dnx 0.13 to 0.38 V, dn 0.11 to 0.28 V, dnb 0.74 to 0.58 V), 190 ps
after the reference's fall; no bit pin moves.

**Cause.** Not the bit sources: with every code and enable bit behind a real source impedance
the deck still traps, earlier. Not the Newton iteration limit: ten times the iterations trap at
the same instant. Not the linear solver: KLU traps too. After the first failed step ngspice cuts
the step by 8 again and again down to 6e-24 s (its delmin / 8), and Newton fails at every one of
them: no edge of the circuit needs a step twelve orders of magnitude below the edges' own, so the
failure is in the simulator's handling of the failed step, not an event of the circuit. Its
instant moves with anything that perturbs the time points (solver, xmu, the bits' impedance,
and in the earlier probes lock_sense's devices and the max step itself: docs/failures/
lock-sense-trap-node-order.md), and it lands where a fast edge passes in one or two max steps
(here the PFD's DN stage; at start-up at 0.27 ns). The named node is the first unknown in
ngspice's order that has not converged: the ideal sources' branches and then the bit pins come
first in every deck, so they are named. One mechanism would fit, read in ngspice's OSDI load and
not tested: the OSDI devices evaluate at the last Newton iterate (ngspice's built-in devices
extrapolate from the accepted states at the first iteration of a step), so a retry after a
rejected step may start from the failed step's iterate, and the OSDI load counts a device's
limiting as a nonconvergence. The remedies seen both take smaller steps at the edges: a finer max step (C passes at
3.33 ps), or a charge tolerance of 1e-17 under which trap's truncation control shortens the
steps itself (C passes at 5 ps, with 7 % more points than at 3.33 ps; not taken: it costs no
less than the retry's step, and its error on the loop's figures has not been measured).
Corners on the supply's ramp (the osc bench's remedy at start-up) move the trap from the
start-up (0.27 ns) to the next fast PFD event (4.19 ns), not away.

**Fix.** Made (this change):
- every code and enable bit of every deck of coredeck (loop, acquisition, free runs), osc
  (band bits, the divider's nsel and rstb), hand-back, mismatch and model_meas (trim and pump
  bits, the ring's band bits) is driven as a logic cell drives it (benches/lib/bitdrive.py): its
  source behind the output resistance of the kit's BUFx2_ASAP7_75t_R, measured once a run at the
  corner from the kit's cell netlist (1025 Ohm at ff: 1025 pull-up, 817 pull-down; the larger is
  taken). This is the specification's source impedance; it does not remove the trap (above);
- one handling of the trap for every bench, spice.run_trap_retry: the run is made once more at a
  finer max step (loop closed runs 3.33 ps, free runs 2 ps, osc, hand-back, mismatch and the
  model's ring measurement half the step), its first log kept as NAME_trap.log, the retry logged
  and counted; a second trap fails the run. loop, acq, osc, hand-back and mismatch print the count as
trap_retries.

Not made: a deck or circuit change that removes the trap (none found); the model bench
printed no trap_retries then (it does since the issue "A sign-off that fits the slowest machine of
its kind ...": docs/failures/model-bench-cost.md);
the RC calibration's decks (benches/lib/rccal.py), the filter bench's trim bits and the noise
budget's decks still drive their bits from ideal sources (files of other work).

**Runs with the change** (2026-12-20, this branch, the machine loaded with six to eight other
runs):
- `signoff sim signoff/rotrak.toml osc --corner ff --out build/trap-osc-ff` (15:52 to 16:03 UTC,
  11.1 min): band_low 2.379 GHz, band_high 14.62 GHz, band_overlap 51.24 % (the CI run of
  2026-12-20, with ideal bit sources: 2.372, 14.61, 51.21), trap_retries 4 (codes 19, 21, 23 and
  26 fell in at 2.5 to 3.1 ps, and each reached its end at half the step).
- `signoff sim signoff/rotrak.toml loop --corner ff --at ndiv=24 --out build/trap-loop-ff24`
  (16:04 to 16:49 UTC): the 5 ps closed run still falls into the trap, at 4.1225 ns (the CI run:
  0.2 ns), and the retry at 3.33 ps reached its end (208 987 points, 32.7 min); trap_retries 1;
  presets band 13, pump code 22, trim 27 (the CI run's); locked 1, lock time 70.08 ns, spur
  -39.31 dBc, static_phase 1.005 ps, step_match 44.97 %, power 0.498 mW (the CI run: locked,
  -39.44 dBc, 0.933 ps, 44.97 %). The model's block measurements in that run (model/blocks/)
  drive their bits through the same 1025 Ohm and did not fall in.
- `signoff sim signoff/rotrak.toml mismatch --corner tt --out build/trap-mm-tt` (16:53 to 17:10
  UTC, 15.6 min): bits through 1386 Ohm (tt: 1386 pull-up, 1031 pull-down); static_phase 34.04 ps,
  mean 5.294 ps, sigma 9.583 ps (the CI run of 2026-12-20: 34.07, 5.34, 9.58), trap_retries 0.
- `signoff sim benches/design.toml handback --corner tt --at ndiv=16 --out build/trap-hb-tt16`
  (17:10 to 17:29 UTC, 11.6 min of simulation): bits through 1386 Ohm; band 14, memory_small
  0.768, memory_20ps 0.788, spur -60.92 dBc, trap_retries 0 (the hand-back runs of 2026-12-20
  with ideal bit sources: 0.76 / 0.78).

**A later probe: a step pacer over the start-up** (2026-12-21, 03:50 to 04:00 UTC). In the CI
runs of 2026-12-20 and 2026-12-21 every 5 ps closed run at ff fell into the trap before the
release (4.15 ns at N = 16 and 6.64 ns at N = 24 in the second; named node b0), and each retry
at 3.33 ps ran its whole 649 ns, which makes the loop at ff the CI's longest chain. Tried on a
scratch branch: a second step pacer (an isolated sine of 1 / (7.5 x 3.33 ps), as loop.py's
edge pacer, on its own 1 ohm / 1 pF node) from 0 to 2 ns after the release, so that the start-up
takes 3.33 ps steps and the rest 5 ps (`signoff sim signoff/rotrak.toml loop --corner ff --at
ndiv=16` and `--at ndiv=24`, run folders build/pace_ff16 and build/pace_ff24 of that branch,
beside four other simulations). Both still fell into the trap inside the paced span, at 17.68
ns (N = 16) and 12.45 ns (N = 24), again at b0, and the runs were stopped there. A 3.33 ps
max step passes where steps of that size taken by the truncation control under the pacer do
not: the pacer is no substitute for the max step. Not taken; the loop keeps its retry at 3.33 ps.

**A probe of the reference's driver** (2026-12-22, 00:20 to 00:26 UTC). The closed runs at ff now
fall in at the core's ref pin, the node behind the clock buffer's resistance (loop-ff24-trap-ref-pin.md;
with the PFD's replica front end, ff, N = 16 at 2.019 ns at 4.0 ps). The closed deck of that run, cut
to a batch `tran` of 8 to 80 ns, with the resistor: trapped at 2.019 ns at 4.0 ps, as in the
bench. The same deck with the kit's BUFx4f_ASAP7_75t_R itself (its extracted netlist, 12
transistors) in place of the resistor: no trap to 8 ns at 4.0 ps, then trapped at 22.0 ns at
4.0 ps and at 2.26 ns at 5 ps (ff, N = 16) and 2.24 ns at 5 ps (ff, N = 24), each time at the
cell's own output drain node (xrefdrv.n_m0_d). A stiff small node behind a driver traps wherever it
is; the real cell does not remove the trap, so the decks keep the resistor and the retry chain.

## Where it falls on the armed PFD and on the PFD reset from its outputs (2026-12-23)

The loop bench at ff, N = 16 (`signoff sim signoff/rotrak.toml loop --corner ff --at ndiv=16`,
each in a scratch worktree of main 53b0bb0 with only circuits/pfd.sp replaced; one bench at a
time beside the other sessions' runs). Reference edges at 2 + 4k ns; "after" is after the
nearest reference edge:

| PFD | run (UTC) | 4.97 ps | 4.0 ps | 3.33 ps (the last retry) |
|---|---|---|---|---|
| armed only in the window (i23-pfdsel, a707cc6), main's reset | 05:44 to 05:59 | 6.017 ns (+17 ps) | 17.863 ns (-137 ps) | 65.931 ns (-69 ps) |
| armed, reset from the outputs (this branch's final) | 06:22 to 06:28 | 2.032 ns (+32 ps) | 2.035 ns (+35 ps) | 29.857 ns (-143 ps) |
| not armed, reset from the outputs (commit 0b2a04e) | 06:30 to 06:39 | 6.017 ns (+17 ps) | 2.019 ns (+19 ps) | 102.037 ns (+37 ps) |

Every one names node "ref" (the first unknown in ngspice's order that has not converged:
lock-sense-trap-node-order.md). The presets fell in at 5 ps and ran at 4.0 ps in all three. The
two decks of the first row were run again as they are but in batch (`tran 1p 1.14u 0 <step>
uic`, every node saved; build/trap of this branch's worktree, 06:10 to 06:29 UTC): each fell in at
the same instant and the same time point (4525 and 1248 points), so the trap is deterministic
for a deck and step. The nodes that moved most over the last accepted step:
- at 17.863 ns (4.0 ps): sel's rise, with all of its inverters in one step: the select gate's sb
  (0.79 -> 0.36 V), the mux's selb (0.74 -> 0.26 V), lock_sense's selx (0.75 -> 0.36 V), the
  select gate's h2, and the arming's dsb (0.74 -> 0.44 V);
- at 6.017 ns (4.97 ps): the reference's rise through refbuf (o3 0.59 -> 0.17 V, refs
  0.32 -> 0.68 V) and the PFD's front end (rm 0.37 -> 0.65 V, ry 0.76 -> 0.36 V, ri 0.00 ->
  0.27 V).
So the trap falls at the loop's fastest events (the reference edge and the comparison just after
it, sel's rise), not at one node of the arming: the PFD that is not armed but has the faster
reset falls in at its 3.33 ps retry too, at the comparison (+37 ps). Main's PFD passed at
3.33 ps in each ff run recorded (loop-trap-retry-chain.md); of the PFD changes run at ff, issue
23's slvt NOR passed (cpump-matching.md) and these three did not.

**An option of the deck** (chgtol, which the probes above found to carry deck C through at 5 ps).
The armed PFD's closed deck at ff, N = 16 (the second row's, its plan's tstop) with `option
chgtol=1e-17` added before its `tran 1p 100n 0 4.9669e-12 uic`, in batch (build/trap/g1,
06:29 to 06:39 UTC): it ran to 100 ns (42 144 points) past all three instants where the same
deck fell in at 4.97, 4.0 and 3.33 ps. The 3.33 ps run would take about 30 000 + the windows'
points for those 100 ns, so the option costs about a third more points than the last retry.
CHGTOL_LOOP
