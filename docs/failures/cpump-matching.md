# cpump: the static phase's spread under mismatch came from the pump's current pairs

**Followed by** docs/failures/cpump-steering-servo.md (issue 29): the switches taken out of the sources, UP and DN steered between out and a dummy node, DN servoed to UP on it.

**Partly on main**: the mismatch bench's split by block (its design options) is on main since 2026-12-22 (second stop); neither pump sizing was kept, on the branch or on main, so the pump's netlist is main's (docs/failures/issue23-main-cut.md).

**What failed.** The mismatch bench at tt, 0.15 fF (20 seeds, N = 24) on main 96f7e64 gave
sigma(e) 3.94 ps, 5 of 20 seeds above -30 dBc; with only the pump's devices drawn 3.47 ps (the
review of issue 23). The aim of issue 23, Build item 1: sigma(e) <= 2.0 ps and at most 1 of 20
seeds missing -30 dBc.

**Cause.** UP and DN are set by two current pairs, Npc:Nuo (pmos_lvt 24 fins, l=40n) and Nnd:Ndo
(nmos_rvt 12 fins, l=40n). An .op at tt, code 24, out 0.3515 V (the mismatch bench's own presets
of 2026-12-22) gave gm/I 23.5 /V (pmos) and 23.6 /V (nmos), so sigma(dI/I) = gm/I x 20 mV /
sqrt(nfin) x sqrt(2) is 13.5 % (pmos pair) and 19.3 % (nmos pair), 23.6 % with the replica
amplifier's offset (39 mV through the gds/I of Npc and Nnd, 2.1 %). UP and DN are both on for the
PFD's reset pulse (about 20 ps), and the lead of zero net charge moves by about -(dI/I) x that
time, plus the part of the off-edge charge that moves with Vt (below).

**Split by block before the change** (the bench's design option `--only`, through
`MISMATCH_DESIGN_OPTIONS`, e.g. `MISMATCH_DESIGN_OPTIONS="--only pfd" signoff sim
signoff/rotrak.toml mismatch --corner tt --out build/mm-before-pfd`; main 96f7e64 plus the
option's commit, 2026-12-22, 07:40 to 08:38 UTC, beside other helpers' runs):

| devices drawn | sigma(e) ps | mean(e) ps | sigma(z) ps | sigma(d_ring - d_ref) ps | seeds above -30 dBc |
|---|---|---|---|---|---|
| all (the review of issue 23) | 3.94 | | 3.28 | 1.50 | 5 |
| cpump (the review of issue 23) | 3.47 | | 3.24 | | 4 |
| pfd | 1.546 | -1.118 | 1.446 | 0.099 | 0 |
| ring cells (inj_mux, starved_inv, cap_bank, ring.sp's own) | 0.819 | -1.437 | 0.776 | 1.220 | 0 |
| the rest (refbuf, divider, sel_gate, bias, outbuf, lock_sense, rc_cal) | 1.892 | -0.007 | 1.763 | 0.356 | 0 |

The first ring-cell run stopped ("no subcircuit cap_bank_m1"): the bench passed the copies' names
where the netlist writer takes the cells' own; fixed in the same commit as the option (a test
covers it). Without the pump the three other groups add up to 2.58 ps (root sum of squares):
the aim is out of the pump's reach alone.

**What was tried** (a design scratch script, not in the repository: the pump and the bias block
alone, with the mismatch bench's own draws for cpump's devices (mismatch_netlist on the bench's
netlist, only = cpump; seeds 1..20), UP and DN as ideal PWL pulses with 8 ps edges, the later one
dt after the leading one, both ending 20 ps after the later one starts, out an ideal source; z =
the dt of zero charge from two events at dt = -5 and +5 ps; tt, 2026-12-22 07:45 to 08:30 UTC).
kp scales Npd, Npc, Nuo and kn Nnd, Ndo, fins and length together.

| design | balance | sigma(z) ps | notes |
|---|---|---|---|
| as on main (kp = kn = 1), code 22, 0.34 V | Cda 0.7 fF | 4.04 | DC sigma(dI/I) 16.8 % over the seeds |
| kp 2, kn 4 | Cda 0.39 fF | 3.22 | |
| kp 4, kn 8 | Cda 0.14 fF | 3.00 | pairs alone 1.78 (pmos), 1.79 (nmos); amplifier 0.58; DAC and Npd 0.46 |
| kp 4, kn 8, pmos pair alone | Cda 0.14 fF | 0.48 / 1.78 / 2.90 | both-on time 10 / 20 / 30 ps |
| pmos pair alone, kp 1 / 2 / 3 | Cda 0.7 fF | 2.26 / 1.66 / 1.41 | |
| nmos pair alone, kn 1 / 2 / 3 / 4 | Cda 0.7 fF | 2.99 / 2.26 / 1.95 / 1.79 | |
| kp = kn = 3 | Cda 2.0 fF | 3.36 | charge slope 8.3 uA against 12: the DN tail too slow |
| kp = kn = 3 | Cdk 0.31 fF (dn to da), no Cda | 2.03 | DC sigma(dI/I) 9.9 %; DAC and Npd alone 1.08; nominal z +0.69 / -0.30 / -1.00 ps at code 20 / 24 / 28 |
| kp = kn = 1 | Cdk 0.14 fF | 3.49 | the same sizes as main, only the balance moved |
| kp = kn = 4 | Cdk 0.40 fF | 1.92 | pairs 1.40, 1.63; DAC and Npd 1.66; one seed's DC point found a second solution (DN off) |
| kp = kn = 5 / 8 | Cdk | | charge slope 14.6 / 28 uA against 12: rejected |
| kp 3, kn 6 / kp 4, kn 8 | Cdk 0.035 / 0.05 fF | 3.14 / 2.66 | nominal flat over the codes, but the long nmos channels' tail |

What the table says: with the switches in the sources, after a switch opens its source node
discharges through the current device into out until the device cuts off, and that charge is C
x (cut-off voltage): it moves with the device's Vt. Its share grows with the current device's
gate area (fins x length, the square of the scale), while the pair's mismatch falls only with the
square root of the fins. A balance cap from da to vss (Cda) adds to that Vt-dependent charge;
a cap from dn to da (Cdk) adds charge by a step of dn that no threshold sets. So the balance moved
to Cdk, and the pairs went up three times: kp = kn = 4 gained 0.1 ps more in this proxy, at twice
the gate area again and with a second DC solution seen.

**Attempt 1's design.** circuits/cpump.sp at 6ad25fc: Npc, Nuo pmos_lvt nfin=72 l=120n, Npd nfin=90 l=120n, Nnd, Ndo
nmos_rvt nfin=36 l=120n (fins and length x 3: the same current per fin per unit W/L; at tt, code
24: gm/I 24.5 and 25.3 /V, saturation voltage 0.107 and 0.119 V); Cda removed, Cdk 0.31 fF from
dn to da. Same device count (26), so every other cell keeps its draws in the mismatch bench.
Compliance (a DC sweep of out at code 32, UP on and DN on, the range where both currents stay
within 10 % of their value at 0.36 V, as the osc bench takes it, but in out's volts; design
scratch, 2026-12-22): ss 0.155..0.529 V before, 0.151..0.541 V after; ss_cold 0.105..0.554
before, 0.100..0.565 after.

**Attempt 1** (the sizes above, Cdk 0.31 fF; commit 6ad25fc): `signoff sim signoff/rotrak.toml
mismatch --corner tt --out build/mm-after1-full`, 2026-12-22 08:30 to 09:01 UTC: sigma(e) 5.55
ps, mean -4.86 ps, nominal e -7.57 ps (z -4.71 ps against +1.28 before), sigma(z) 4.97 ps,
sigma(d_ring - d_ref) 1.51 ps, 13 of 20 seeds above -30 dBc (worst -22.2 dBc, seed 17), nominal
spur -25.8 dBc. Missed, and worse than before. Two causes:
- the balance was made on ideal pulses; behind the real PFD (the PFD + pump bench's deck, code
  24, out 0.3514 V, tt) the zero of the charge lay at -7.95 ps against -1.68 ps for the pump on
  main: Cdk 0.31 fF was about 0.2 fF short there (0.40 / 0.46 / 0.51 fF gave -4.94 / -3.25 /
  -2.04 ps);
- the charge slope behind the real PFD, (q(+5 ps) - q(-5 ps)) / 10 ps, was 17.4 uA at code 24
  against 13.6 uA for main's pump (Icp 12.4 uA): the three times larger source nodes do not
  settle within the PFD's pulses, so the charge depends on the pulse widths, and with them on the
  seeds' currents, beyond what the ideal pulses of the proxy showed.
The split of this design (--only cpump) and its run at 0.30 fF were stopped once the nominal
offset was seen (08:49 UTC): they would have measured a design that was being changed.

**Attempt 2** (main's sizes, Cda removed, Cdk 0.25 fF from dn to da, set so that the PFD + pump
bench's deck (code 24, out 0.3514 V) gives the zero of main's pump at tt: -1.36 ps at 0.26 fF,
-3.37 ps at 0.20 fF, main -1.68 ps; the ideal-pulse proxy had given sigma(z) 3.49 against 4.04
ps for main). `signoff sim signoff/rotrak.toml mismatch --corner tt --out build/mm-after2-full`
and the same with `-D wire_ff=0.30` (`build/mm-after2-full030`), from 09:12 and 09:13 UTC:
nominal z 1.305 ps, e -1.155 ps (main: 1.280 and -1.101), but sigma(e) 8.65 ps, mean 3.31 ps,
sigma(z) 7.43 ps, sigma(d_ring - d_ref) 1.81 ps, 11 of 20 seeds above -30 dBc (worst -12.6 dBc,
seed 17, e 30.5 ps, its zero 28.9 ps late; attempt 1's seed 17 was the worst there too, e 12.2
ps); 09:12 to 09:33 UTC. The run at 0.30 fF stopped at seed 17 (09:34 UTC): "out reaches 0.080 V
during the closing of the ring at 5.0150 ns (must stay below 0.070 V)", the bench's own check
that out is low where it closes the ring: that seed's zero lay too far from the nominal's for the
slice's timing; seeds 1 to 16 had run. So Cdk's charge moves with the seeds far more than Cda's behind
the real PFD: dn's fall kicks da while the DN switch is still turning off, so how much of the
kick is left on da depends on when that switch cuts off (its Vt and dn's edge); the ideal-pulse
proxy, 8 ps edges, did not show it. This cause is read from the numbers, not isolated by a run. Same-day block bench (benches/blocks/cpump.sp, code 40,
out 0.40 V), charge offset at tt / ss / ss_cold / ff: main -0.30 / -2.19 / -1.20 / +0.59 ps,
attempt 2 -2.63 / -4.02 / -5.17 / -1.38 ps. The PFD + pump deck at ss and ff: main -1.11 and
-2.57 ps, attempt 2 -3.90 and -1.89 ps (at ss_cold the deck's operating point failed for main's
pump: "timestep too small", not run for attempt 2).

**Decision.** Neither attempt is better than main; the circuit keeps main's netlist (Cda 0.7 fF,
the pairs at 24 and 12 fins, l=40n). Its comments now give each pair's sigma(dI/I) from the
measured gm/I and the time that UP and DN are both on. The aim (sigma(e) <= 2.0 ps, at most 1
of 20 seeds above -30 dBc) is missed; best figure main's 3.94 ps and 5 of 20 (the review of issue
23). What limits it:
- the other blocks: with only their devices drawn, pfd 1.55 ps, the ring's cells 0.82 ps and the
  rest 1.89 ps (root sum of squares 2.58 ps), before any share of the pump;
- the pump's off-edge charge: with the switches in the sources, the charge that the source node
  gives after the switch opens is C x (cut-off voltage) and moves with Vt; larger current devices
  raise C with the gate area, so the pairs' smaller mismatch is eaten by it;
- the both-on time (the PFD's reset pulse, about 20 ps): the proxy's pmos pair alone, at 4x, gave
  sigma(z) 0.48 / 1.78 / 2.90 ps at 10 / 20 / 30 ps.
Only cpump drawn on this design (main's netlist; `MISMATCH_DESIGN_OPTIONS="--only cpump" signoff
sim signoff/rotrak.toml mismatch --corner tt --out build/mm-main-cpump`, 09:23 to 09:44 UTC):
stopped at seed 13's operating point ("singular matrix", nodes r3 and vdd#branch; gmin stepping
failed and source stepping resolved it, which the bench's check does not accept: the trap of
rc_cal's operating point that issue 23 names). Seeds 1 to 12: sigma(e) 3.62 ps, mean -1.65 ps,
sigma(z) 3.40 ps, 3 of 12 above -30 dBc (the review's 20 seeds: 3.47 ps, 4 of 20).
Not run: the split after either attempt, the loop bench with either attempt.

## The split on main's design, and attempt 3: a shorter both-on time (2026-12-22, second stop)

**Main's design at 4dc6fed** (lock_sense's new cut, rc_cal's latch reset, the select gate's xb
keeper; the pump's netlist unchanged). The CI run on 4dc6fed (README, "Results", run (a)):
sigma(e) 4.485 ps, mean -1.056 ps, nominal e -1.771 ps, 6 of 20 seeds above -30 dBc (worst
-23.89 dBc, seed 1), static_phase_mismatch 14.51 ps. With one block's devices drawn (`MISMATCH_DESIGN_OPTIONS="--only CELLS"
signoff sim signoff/rotrak.toml mismatch --corner tt --out build/mm-CELLS` in a clean clone of
4dc6fed, 14:42 to 14:57 UTC, three at once beside make wire):

| devices drawn | sigma(e) ps | mean(e) ps | seeds above -30 dBc |
|---|---|---|---|
| all (CI run (a)) | 4.485 | -1.056 | 6 |
| cpump | 4.027 | -0.277 | 6 |
| pfd | 0.894 | -2.077 | 0 |
| lock_sense and sel_gate | 0.042 | -1.781 | 0 |

The bench draws every device's shift from one generator in the netlist's order (the ring's cells,
refbuf, divider, sel_gate, pfd, cpump, ...), so the select gate's three keeper devices give the
PFD, the pump and every later block other draws than on 96f7e64: a new sample of 20 dies. On it
the pump alone gives 4.03 ps (3.47 on the old sample) and the PFD 0.89 (1.55): the rise from 3.94
to 4.49 ps is the sample's, by these splits, not the new blocks' (0.04 ps together). With 20
seeds a sigma has a standard error of about 16 %.

**Attempt 3** (branch i23-pump3, 53ba96f): the pump's share scales with the time UP and DN are
both on (the proxy above: 0.48 / 1.78 / 2.90 ps at 10 / 20 / 30 ps), and that time is the PFD's
reset pulse. The NOR's two PMOS slvt in place of rvt (4 fins each) shorten it, by the PFD block
bench (benches/blocks/pfd.sp at each corner's model, supply and temperature, 2026-12-22 14:45
UTC): 19.7 -> 14.3 ps at tt, 26.0 -> 18.3 at ss, 15.8 -> 11.6 at ff; the width gain near dt = 0
from -1.08 to -1.24 and its linearity error over +-10 ps from 0.60 to 1.74 ps at tt (the pulses
near zero shorter than their own rise). The reset NMOS slvt as well gave 11.7 ps at tt and 9.8 at
ff, with a linearity error of 2.30 ps: not taken. The mismatch bench on that design (same
commands in the branch's worktree, 14:47 to 15:00 UTC):

| devices drawn | sigma(e) ps | mean(e) ps | nominal e ps | seeds above -30 dBc | static_phase_mismatch ps |
|---|---|---|---|---|---|
| all | 3.180 | -2.578 | -2.724 | 4 (worst -25.01 dBc) | 12.12 |
| cpump | 2.597 | -1.839 | | 3 | 9.63 |

The pump's share falls from 4.03 to 2.60 ps (-36 %) and sigma(e) from 4.49 to 3.18 ps (-29 %),
4 of 20 seeds above -30 dBc against 6. The nominal e moves from -1.77 to -2.72 ps (the nominal
spur from -38.06 to -33.97 dBc): the shorter pulse moves the zero-charge point, which the off-edge
balance (Cda) was set for at 20 ps. Missed: the aim (sigma(e) 2.0 ps or less, at most 1 of 20);
attempt 3 of 3. Not on main: the loop bench and the whole CI were not run on it before this
stop's end but for the loop at ff (below), nor the balance made again for the shorter pulse.

Attempt 3's loop at ff (`signoff sim signoff/rotrak.toml loop --corner ff --at ndiv=N` in the
branch's worktree, 14:57 to 15:29 UTC, beside make wire): N = 16 in 28.8 min, spur -42.71 dBc,
static phase 1.95 ps, step_match 11.45 %; N = 24 in 31.2 min, -40.60 dBc, 1.81 ps, 6.15 %; both
fell into the step trap at 5 and 4.0 ps and ran to the end at 3.33 ps, as main's design does (the
CI run on 4dc6fed: 1.88 and 1.71 ps, -42.45 and -40.30 dBc). Not run on it: the other corners,
the model, make wire, the lock_sense and hand-back benches. It is the next change to bring to main
once a whole CI run and make wire run on it.

The whole split, before and after attempt 3 (the same commands with `--only
inj_mux,starved_inv,cap_bank` and `--only refbuf,divider,sel_gate,bias,outbuf,lock_sense,rc_cal`,
15:37 to 16:04 UTC, five at once beside nine hand-back runs):

| devices drawn | main (4dc6fed) sigma(e) ps | seeds above -30 dBc | attempt 3 (53ba96f) sigma(e) ps | seeds above -30 dBc |
|---|---|---|---|---|
| all | 4.485 | 6 | 3.180 | 4 |
| cpump | 4.027 | 6 | 2.597 | 3 |
| pfd | 0.894 | 0 | 0.905 | 0 |
| ring cells | 0.807 | 0 | 0.889 | 1 |
| the rest (refbuf, divider, sel_gate, bias, outbuf, lock_sense, rc_cal) | 1.618 | 0 | 0.972 | 0 |

The root sum of squares of the four groups is 4.50 ps (main) and 3.05 ps (attempt 3) against
4.49 and 3.18 from all devices at once. The shorter both-on time lowers the pump's share and the
rest's (the bias sets the pump's current, so its mismatch acts through the same time); the PFD's
and the ring's stay. Without the pump the other groups give 1.97 ps (main) and 1.58 ps (attempt
3): the aim of 2.0 ps is out of the pump's reach alone unless its share falls under about 1.2 ps.
