# The loop's step trap at ff, N = 16 is not at lock_sense: ngspice names the first node in its order

**What failed.** The closed transistor loop at ff (N = 16, band 27, pump code 30, trim 27) at a
5 ps max step stops at 24.19 ns with "Timestep too small ... trouble with node ld_dn" (the CI
run of 2026-12-20; at ld_up in that of 2026-12-19). The earlier note on this stop
("The closed loop at ff, N = 16 stops at lock_sense's flag") took the named node for the place
of the trap and guessed at a metastable flop in lock_sense. Both are wrong.

**Cause** (probe runs below). The named node says nothing about where the trap is:
- At 24.19 ns neither flop decides anything near its threshold: sel has been high since
  22.054 ns (it rose 54 ps after the reference edge), the ring has been held by ref for 2 ns,
  and fb rises slowly (0.44 V, 3 mV/ps) after ref's fall. dn rises, so the PFD's DN cell sets
  while up is high and its reset follows. The DN flop samples gu, which has been latched low
  for 2 ns. The nodes that move most in the last 5 ps step are the PFD's dnb (0.47 V), dnx and
  rst, and lock_sense's gd.
- ngspice reports the first unknown, in the deck's order, that has not converged. ld_up and
  ld_dn come right after the source-driven nodes and cal_q (their load capacitors are the
  lines just before Xcore), and a node at 0 V has a tolerance of only 1 uV. With those two lines moved
  after Xcore, the run traps at the same 24.1875 ns and names xcore.xbias.ng. Without the DN
  keeper it traps at the same time and names ld_up.
- The loop traps without lock_sense too. With lock_sense replaced by a stand-in that has no
  devices, the 5 ps run traps at 13.87 ns (4.19 ns at 4.9 ps), at the same kind of event: the
  PFD's DN cell set by a slow fb during a long sel window. Changing lock_sense only moves the
  trap: without Npov to 4.19 ns (the same PFD event, nothing in lock_sense moving), with only
  its latches to 6.12 ns (sel's fall). With the unchanged circuit a 4 ps run traps at
  33.995 ns, at the start of a reference edge, with nothing else switching (vcal_en#branch
  named), and a 5 ps run with chgtol = 1e-16 traps at 21.92 ns in the select gate.
This is the kit's step trap ("Kit, tools and sign-off: facts for rotrak", section "Recipes
tried on this machine", "Step trap"). At a 5 ps step the time step stays at its
maximum through edges (the runs above take exact 5 ps steps while nodes swing 0.3 to 0.5 V in one
step), and at some steps where several fast edges coincide Newton fails and the retries run down
to the minimum step. At ff, N = 16 such coincidences come at the long sel windows (start-up, and
sel rising after the reference edge while the loop acquires), where a slow fb sets the PFD's DN
cell while up is high. tt and ss at N = 16 (the same deck with their headers) passed 60 ns at 5 ps.

**Fix.** None in lock_sense: no change to it can remove a trap that the loop falls into without
it. circuits/lock_sense.sp is unchanged (47 devices). Where the trap can be attacked: the loop
bench's step (its retry at 3.33 ps, as now), or the long sel windows at ff that make the slow
PFD events (the pending entry start-margin). Removing the PFD's dnb inverter, which drives
nothing and is the fastest node at most of these traps, passed 60 ns with the stand-in at
5 ps, but with lock_sense in place it still trapped at 24.20 ns (PFD reset). One sample is not
a fix.

**Probe runs** (2026-12-20, ngspice 45, one thread, trap, `ngspice -b DECK` with the project's
start-up file). DECK is the CI's closed-loop deck of ff, N = 16 with its tran cut to
`tran 1p T 0 MS uic`, `save all`, the includes pointed at this branch's circuits, and the variant
named:

| variant | MS | T | result | named node |
|---|---|---|---|---|
| unchanged | 5 ps | 30 ns | trap 24.1875 ns | ld_dn |
| load capacitors on ld_up, ld_dn after Xcore | 5 ps | 25 ns | trap 24.1875 ns | xcore.xbias.ng |
| no DN keeper (Np7d, Nn7d) | 5 ps | 26 ns | trap 24.1875 ns | ld_up |
| no Npov | 5 ps | 26 ns | trap 4.1925 ns | ld_up |
| latches and first inverters only, flags tied by 1 kOhm | 5 ps | 30 ns | trap 6.1198 ns | xcore.xbias.ng |
| no lock_sense (0.35 / 0.2 / 0.2 fF on sel / up / dn, flags tied by 1 kOhm) | 5 ps | 60 ns | trap 13.8675 ns | xcore.xbias.ng |
| the same | 4.9 ps | 60 ns | trap 4.1937 ns | xcore.xbias.ng |
| the same | 5.1 ps | 60 ns | passed | |
| the same and the PFD's dnb inverter removed | 5 ps | 60 ns | passed | |
| unchanged, the PFD's dnb inverter removed | 5 ps | 60 ns | trap 24.1975 ns | ld_up |
| unchanged | 4.9 ps | 60 ns | trap 0.2740 ns | ld_up |
| unchanged | 5.1 ps | 60 ns | trap 24.2014 ns | ld_up |
| unchanged | 4 ps | 60 ns | trap 33.995 ns | vcal_en#branch |
| unchanged, chgtol = 1e-16 | 5 ps | 60 ns | trap 21.919 ns | ld_up |
| 1.1 fF on md (as Cmu on mu) | 5 ps | 60 ns | trap 4.1925 ns | ld_up |
| the same and no dnb inverter | 5 ps | 60 ns | trap 24.1975 ns | ld_up |
| tt header, band 14, code 30, trim 12 | 5 ps | 60 ns | passed (13.1 k points, 106 s) | |
| ss header, band 7, code 42, trim 2 (presets not the loop bench's) | 5 ps | 60 ns | passed (13.1 k points, 101 s) | |

**Block bench** of the unchanged block (benches/blocks/lock_sense.sp from a folder with the
corner's header.sp, `ngspice -b`, 2026-12-20): ld_up above / ld_dn below, sticky zone in
brackets: tt +15.23 (0.63) / -3.59 (0.78) ps, ss +22.50 (1.72) / -3.75 (2.03), ss_cold
+18.83 (1.25) / -4.30 (1.25), ff +11.33 (0.31) / -3.44 (0.47), all checks and both hold runs
passing. At ss with cwire 0.30 fF the bench fails: ld_up +26.48 ps, ld_dn reads 1 from -40 to
0 ps, and both hold runs are wrong. With the PFD as it was before its reference delay (the circuit
at commit e265660) tt gives +8.59 / -10.39 ps, the design runs' figures. So the reference delay
moved both thresholds by about +6.7 ps. That is not part of this note's failure; it is open.
