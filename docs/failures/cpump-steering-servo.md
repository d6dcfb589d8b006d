# cpump: switches out of the sources, UP and DN steered, DN servoed to UP on a dummy node

**Seen** (issue 29, item 1; main at c11382d). The mismatch bench at tt, N = 24, 0.15 fF gave
sigma(e) 4.49 ps with every device drawn and 6 of 20 seeds above -30 dBc. The pump alone
(`MISMATCH_DESIGN_OPTIONS="--only cpump" signoff sim signoff/rotrak.toml mismatch --corner tt
--out build/mm-before-cpump`, main's pump, 2026-12-23 05:41 to 05:58 UTC, in a worktree of
53b0bb0): sigma(e) 4.027 ps, mean -0.277 ps, nominal e -1.771 ps, 6 of 20 seeds above -30 dBc
(worst -24.61 dBc, seed 1), |mean| + 3 sigma 12.36 ps. On seeds 21..40 the issue's review gave
7.77 ps.

**Cause.** The pump's UP/DN match came from its device pairs (Npc:Nuo, Nnd:Ndo, 17 to 24 % a
pair) and its switches sat in the current devices' sources, whose off-edge charge grows with the
devices' area and moves with their Vt (cpump-matching.md, cpump-off-edge-charge.md): bigger pairs
could not help.

**Fix.** circuits/cpump.sp, "Topology": the UP source and the DN sink are always on; each
drain is steered by single switches between out and one shared dummy node dum; while both are off,
UP flows into dum and DN out of it, and an amplifier sets DN's gate so that v(dum) = v(out), so
KCL on dum makes I(DN) = I(UP) for the very devices that switch to out. Replicas of both (their
own switches into dum while their side is on) keep dum balanced in every state, so that the DC
points with up or dn held high (the model and osc benches' pump measurements) give DN = UP as
before. What is left: the amplifier's offset (through the switched nodes' capacitance, about
1.8 aC per mV, and through gds/I), the switches' charge and their timing.

## Attempts (design decks in a scratch folder, not in the repository; tt unless named)

The "PFD + pump deck" is benches/blocks/pfd_cpump.sp (out 0.396 V) cut to the codes named and to
dt = -5 and +5 ps; z = its dt of zero charge. "Ideal pulses": the pump and the bias alone, up and
dn as PWL pulses with 8 ps edges, both on 20 ps, out 0.35 V, code 24.

1. Transmission-gate steering on both sides (slvt 4 + 4 fins), amplifier with nmos_lvt 32 fins
   l=600n inputs and pmos_lvt 16 fins l=200n loads (a35bb1a). Ideal pulses: the servo loop rang
   at about 2 GHz (nd 0.20 to 0.43 V) with Rz 20 kOhm, Cnd 200 fF, Cdum 20 fF: dum is itself an
   integrator, so the amplifier's integrator needs a zero below the crossover; Rz 7 kOhm,
   Cnd 300 fF, Cdum 200 fF were stable (nd within 0.341..0.351 V over six events). Charge at
   dt = 0 with upb 5 ps after up: -80 aC (4-fin gates), -30 aC (2 fins); with up and upb at once
   +0.2 aC, so the UP pair's gates must switch together: upd (up through a transmission gate)
   in place of up. PFD + pump deck, code 17 over -40..+40 ps before that: z +13.1 ps, slope
   8.50 uA; with upd and 2-fin gates, code 24: z +2.19 ps.
2. The DC problem: with up or dn held at 1 (as benches/lib/model_meas.py and the osc bench
   measure the pump) one side of dum is empty and the servo rails. Replicas of UP and DN into dum
   (73e324f): a DC sweep at code 24 gave UP / DN 12.378 / 12.408 uA at 0.20 V, 11.914 / 11.915 at
   0.35 V, 11.169 / 10.330 at 0.50 V. The 0.50 V point showed the amplifier's own limit:
   v(dum) - v(out) was +60 mV there and +148 mV at 0.55 V (inputs stronger than the mirror
   loads); inputs 32 fins l=1200n with loads 64 fins l=200n gave -0.4 to -4.1 mV over
   0.25..0.55 V at tt, ss and ff (code 24 and 56), -14.6 mV at 0.15 V at ss.
3. With the replicas the PFD + pump deck gave z +6.30 / +14.44 / +3.96 ps at codes 24 / 8 / 40:
   the replica's drain jumps about 0.35 V when its switch closes, and that kick moved nd by
   +16 mV during the pulse (DN about 38 % high for it). The mismatch bench stopped on this
   design at seed 0 ("out reaches 0.071 V during the closing of the ring at 5.0150 ns (must stay
   below 0.070 V)", build/mm-v4-cpump and mm-v4-cpump-s21, 05:52 to 06:11 UTC): its slice's
   timing does not reach a zero that far off. Fix: the replicas' gates behind 100 kOhm / 50 fF,
   50 fF directly on nd: nd then moved under 0.5 mV, z(24) +2.88 ps.
4. Switch sizes (PFD + pump deck, z at code 24 unless named): transmission gates 1 + 1 fins
   +0.63 ps (codes 8 / 40: +4.65 / -0.04), 2 + 2 +3.05, UP 4 + 4 with DN 2 + 2 +5.14, 4 + 4
   +7.70; each side's gates move the zero by their channel charge. 1 + 1 fins could not carry
   the current: code 32 held within 10 % only over 0.20..0.42 V at ss, code 63 gave 20.6 uA.
   Single switches (pmos on UP, nmos on DN, each the device that conducts where that side has
   the least headroom): 2 / 2 fins -3.43 ps, 4 / 4 -2.18 (codes 8 / 40: +2.99 / -2.72), UP 8 /
   DN 4 -0.20 (+9.46 / -1.69), 8 / 6 +0.31, 8 / 12 (codes 8 / 40) +16.27 / -1.02. Compliance,
   code 32, both currents within 10 % of their value at 0.36 V, DC sweep of out: 4 / 4 at ss
   0.15..0.50 V (code 63: 0.16..0.46 V), 8 / 4 0.15..0.51 V (code 63: 0.16..0.48 V); main's pump
   0.155..0.529 V at ss (cpump-matching.md).
5. UP 8 / DN 4 (PFD of main) in the mismatch bench, pump alone: seeds 1..20 sigma(e) 0.867 ps,
   mean 1.286 ps, nominal e 1.078 ps (nominal spur -47.52 dBc), 0 seeds above -30 dBc (worst
   -34.72 dBc, seed 2), |mean| + 3 sigma 3.886 ps; seeds 21..40 sigma(e) 0.733 ps, mean 1.234 ps,
   0 above -30 dBc (worst -35.99 dBc, seed 29), 3.433 ps (build/mm-su8-cpump, mm-su8-cpump-s21,
   06:23 to 06:39 UTC). The zero of the charge still moved with the code (+56 aC a event, DN's
   way): z(8) +9.46 ps against z(40) -1.69 ps.
6. UP's dummy switch on upbb = NOT upb (one gate after upb: out on before dum off, dum on after
   out off) in place of upd: codes 8 / 40 -9.75 / -2.12 ps (inverter 1 + 1 fins), -8.43 / -2.38
   (3 + 3): -38 and -30 aC, UP's way. Split 4 fins on upd and 4 on upbb: +4.43 / +0.86 ps; 3 on
   upd and 5 on upbb: +1.19 / +0.43 ps, 4 aC: kept (dbbc003).
7. Merged the PFD's shorter reset (branch i29-pfd, 0b2a04e: 14.8 ps at tt). PFD + pump deck:
   z +1.96 / +0.98 / +0.87 ps at codes 8 / 24 / 40, slope 13.1 uA at code 24; at code 24 with out
   at 0.3514 V +1.59 ps, at 0.45 V +0.27 ps. DN switches lvt: codes 8 / 40 +0.90 / +0.59 ps,
   rvt -0.74 / +0.30 ps. The mismatch bench (build/mm-m1-*, 06:42 to 06:54 UTC):

| devices drawn, seeds | sigma(e) ps | mean(e) ps | nominal e ps | seeds above -30 dBc | worst dBc (seed) | abs(mean) + 3 sigma ps |
|---|---|---|---|---|---|---|
| cpump, 1..20 | 0.706 | 4.761 | 4.921 | 2 | -27.85 (20) | 6.879 |
| bias and cpump, 1..20 | 0.810 | 4.773 | 4.921 | 2 | -27.19 (20) | 7.203 |
| cpump, 21..40 | 0.593 | 4.961 | 4.921 | 4 | -28.76 (31) | 6.741 |

   The spread is met (aim 1.2 ps) on both sets of seeds, and the bias drawn with the pump adds
   0.42 ps in quadrature (the bias sets the pump's current, which no longer sets the zero). The
   seeds that miss -30 dBc miss by the nominal's offset: the nominal spur is -31.13 dBc (main's
   pump -38.06 dBc on its own PFD), its e +4.92 ps against -1.77 ps. In the slice the zero lies
   5.6 ps later than in the PFD + pump deck at code 24 (6.62 against 0.98 ps at 0.396 V and 1.59
   at the slice's 0.3514 V); before the merge it lay 3.5 ps later (3.27 against -0.20).
8. The split against the slice: the mismatch bench's nominal only (`MISMATCH_DESIGN_OPTIONS="--only
   cpump --seeds none"`, copies of the worktree with the dummy switch changed, 06:59 to 07:09
   UTC): all 8 fins on upd gave z 3.947 ps, e 1.818 ps, nominal spur -40.83 dBc; the first
   calibration run's zero lay at 2.33 ps (8 on upd), 6.66 (6 on upd, 2 on upbb), 6.31 (4 and 4)
   and 5.76 (3 and 5, the kept split's). So any switch on upbb moved the slice's zero by about
   +3 ps, where the PFD + pump deck showed +0.75 ps at code 24; the cause is not found. Main's
   pump on the merged PFD in the PFD + pump deck: z +2.64 / -0.96 / -1.76 ps at codes 8 / 24 /
   40 (this design's split: +1.96 / +0.98 / +0.87).
9. All 8 fins on upd again (a14f7da), merged PFD, the mismatch bench (build/mm-f-*, 07:09 to
   07:22 UTC):

| devices drawn, seeds | sigma(e) ps | mean(e) ps | nominal e ps | seeds above -30 dBc | worst dBc (seed) | abs(mean) + 3 sigma ps |
|---|---|---|---|---|---|---|
| cpump, 1..20 | 1.042 | 1.724 | 1.775 | 0 | -30.16 (1) | 4.851 |
| cpump, 21..40 | 0.694 | 1.927 | 1.775 | 0 | -34.17 (28) | 4.010 |
| bias and cpump, 1..20 | 2.161 | 2.266 | 1.775 | 2 | -24.70 (19) | 8.748 |

   The nominal spur is -40.70 dBc. The pump alone meets the aim on both sets of seeds, but with
   the bias drawn the spread doubles: this design leaves about +56 aC a event that does not
   scale with the current (the zero at z = t0 + Q0 / I moves with the code), so the bias's
   offset, which sets I, moves the zero by Q0 dI / I^2. With the split (attempt 7, Q0 about
   5 aC) the bias added only 0.42 ps in quadrature. So the tail with the bias drawn is the
   charge per event that does not scale with the current, acting through the current that the
   bias sets; the amplifier was not at its limit at the nominal (v(dum) - v(out) -0.9 mV at 0.40 V, code
   63, tt, the block bench on the split design); whether a device left saturation on the worst
   seeds was not checked.
10. (kept, deb7c1b) UP's switches 4 fins (Nuop, Nudp, Nurp), all on upd: in the PFD + pump deck
   before the merge (attempt 4) z +2.99 / -2.18 / -2.72 ps at codes 8 / 24 / 40, 29 aC a event
   that does not scale with the current, half of 8 fins'. The mismatch bench (copies of the
   worktree at deb7c1b's netlist, build/probe-S4/build/mm-*, 07:22 to 07:45 UTC, three at once
   beside other helpers' runs, 22 min each):

| devices drawn, seeds | sigma(e) ps | mean(e) ps | nominal e ps | seeds above -30 dBc | worst dBc (seed) | abs(mean) + 3 sigma ps |
|---|---|---|---|---|---|---|
| cpump, 1..20 | 0.499 | -0.207 | -0.196 | 0 | -40.43 (11) | 1.703 |
| cpump, 21..40 | 0.372 | -0.082 | -0.196 | 0 | -43.22 (36) | 1.197 |
| bias and cpump, 1..20 | 1.010 | 0.158 | -0.196 | 0 | -33.48 (19) | 3.188 |

   Nominal spur -49.33 dBc (main's pump: e -1.771 ps, -38.06 dBc). Against main's pump alone
   (4.027 ps on seeds 1..20, 7.77 ps on 21..40) the spread falls 8 to 20 times; with the bias
   drawn it is 1.01 ps (main's pump and bias on seeds 21..40: the worst die 21.5 ps off, the
   issue's review). The bias still adds 0.87 ps in
   quadrature through the charge per event that does not scale with the current (attempt 9).

**Not run on the kept design**: the mismatch bench with every device drawn, the loop, osc,
model and lock_sense benches, and the 0.30 fF rerun; the PFD + pump deck at ss_cold and ff.

**Block figures of the kept design** (benches/blocks/cpump.sp, ideal pulses, upb 5 ps after
up, code 40, out 0.40 V unless named; `ngspice -b` with headers written as signoff writes them
for each corner, 0.15 fF; 2026-12-23 07:45 to 07:50 UTC):

| corner | UP/DN worst, codes 16..63: 0.40 V / 0.25..0.55 V | Icp (code 40) | slope | offset at 0 ps | worst residual | v(dum) - v(out) at 0.25 / 0.40 / 0.55 V | leakage at 0.25 / 0.40 / 0.55 V |
|---|---|---|---|---|---|---|---|
| tt | 0.21 / 0.73 % | 19.27 uA | 19.27 uA | +1.07 ps | 0.19 ps | -2.1 / -0.9 / +2.9 mV | -3 / -31 / -46 pA |
| ss | 1.04 / 2.00 % | 17.29 uA | 17.27 uA | +0.43 ps | 0.14 ps | -3.5 / -1.6 / +1.9 mV | -64 / 215 / 5451 pA |
| ss_cold | 0.07 / 2.97 % | 14.41 uA | 14.41 uA | +1.15 ps | 0.18 ps | -1.2 / +0.8 / +6.4 mV | -1 / -23 / -48 pA |
| ff | 0.21 / (27.7 %, a stale point) | 22.23 uA | 22.26 uA | +1.27 ps | 0.18 ps | -2.3 / -1.6 / +0.9 mV | -2 / -27 / -97 pA |

At ff the DN point at code 56, 0.25 V printed the value of the point before it (24.77 uA, the
code 48 / 0.55 V DN figure): its operating point failed and the deck printed the last one; the
deck does not yet catch a failed op in its current table (open). The charge is linear near zero
at every corner (steps of 2 ps resolved, worst residual 0.19 ps over -50..+50 ps). The leakage at
ss, 0.55 V (5.5 nA, main's pump 2.9 nA) is not located (the amplifier's input gate on out is a
candidate).

**PFD + pump deck on the kept design** (benches/blocks/pfd_cpump.sp, the merged PFD, out 0.396 V,
`ngspice -b` with the corner's header, 2026-12-23 07:45 to 07:53 UTC): tt: z +3.64 / -0.72 /
-2.35 ps at codes 8 / 17 / 40, slope 8.53 uA at code 17 over -40..+40 ps, worst residual
0.30 ps; ss: +3.37 / -0.95 / -2.32 ps, 7.90 uA, 0.44 ps. Main's pump on main's PFD, tt (same
deck, 05:50 to 06:00 UTC): +1.54 / -0.97 / -2.40 ps, 8.81 uA, 0.47 ps. Not run: ss_cold, ff.
