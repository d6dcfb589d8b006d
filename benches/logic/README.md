# Logic bench

`signoff sim signoff/rotrak.toml logic --corner tt --out build/logic` (the `logic` command bench,
`no_corners`) runs `benches/logic/run.sh`: `xregs.sh` lists every register and output of
`rotrak_ctrl` with Yosys (`read_slang rtl/*.sv`, `proc`, the Q side of each flip-flop or latch)
into `xregs.svh` in the run folder, then Icarus 13 (`iverilog -g2012`) compiles `rtl/*.sv` with
`core_standin.sv` (a behavioural stand-in of the analog core) and `tb_rotrak.sv` (the scenarios,
which include `xregs.svh`), and `vvp` runs them. Beside the simulation (started first, in the
background), `syncs.py` synthesises `rotrak_ctrl` with Yosys (`synth -flatten`) and checks its
synchronisers on the netlist (scenario 34, below). The bench prints one line a scenario (`case NN
name: pass|MISS, ...`) and a counts line (`tb counts: failures N, cases M`), `syncs.py` one line
`check synchronisers_in_netlist: pass|MISS, ...`; `check_cases.py` then makes the figures from
these lines (the check's numbered after the bench's) against the named list `cases.txt` (one
name a line, the scenarios below): `failures` = the scenarios that printed MISS, plus one for
each listed scenario that did not run, each extra run of one, and each run of a name that is not
listed; `cases` = the listed scenarios that ran (specification, section 8, row logic_cases: "a
named scenario that does not run is a failure"). A scenario added to the bench is added to
`cases.txt`. The runner exits non-zero, with no figure, when the register list (Yosys fails,
finds no register, or names one by an internal name), compilation, simulation or the structural
check fails to run (Yosys fails, its netlist cannot be read, a port it names is missing), or the
lines cannot be judged (the list missing or empty, a name listed twice, a scenario line that does
not parse or is out of order, no counts line or one that disagrees with the scenario lines, no
check line); a failing scenario only counts in `failures` and stays listed. Everything is fixed (no random numbers); every wait is a bounded count of reference
cycles, and a watchdog on simulated time (2 ms) stops a runaway run without a counts line. While
debugging, `vvp -n build/logic/.../tb_rotrak.vvp +trace` prints each state change.

## The stand-in (core_standin.sv)

Not the core: a table and a few rules, so that the logic's decisions can be checked against
figures the bench computes itself.
- Ring f = f0(band) (1 + S (v - 0.40 V)), f0(0) = 6.6 GHz to f0(31) = 2.2 GHz in equal ratios
  (3.6 % a band), S = 1.5 /V (a scenario may set it); `div` = f / N, or the reference frequency
  while injecting.
- Forces: fmid 0.40 V, flo 0.30 V, fhi 0.50 V, each taking hold 10 ns after it is applied.
- Loop: v += icp x 0.5 uA x e / 0.52 pF each reference cycle, e = N / f - Tref, clamped to 0.25 to
  0.55 V; `ld_up` / `ld_dn` = e beyond +-10 ps, and `ld_cmp` (the comparison sign) changes level,
  `sense_dly_ps` after each reference edge (150 ps; a scenario may set it), plus `sense_jit_ps`
  taken -, +, -, + ... from one comparison to the next (a fixed pattern, 0 unless set). Each
  comparison's values are worked out at its reference edge and reach the pins at that time, so a
  time beyond the next edge works too. The bench can add a phase error (`e_dist_ps`) and freeze
  the control (`dist_hold`). The stand-in counts the comparisons with both flags 0 in a row as
  they reach the pins (`good_run`), the comparisons made (`n_cmp`) and those flagged
  (`n_flagged`), for the bench's checks.
- Stopped comparisons, set by the bench: `div_stall` (div holds its level; no comparison: flags
  and `ld_cmp` hold, no pump charge), `inj_dead` (no injection although inj_en = 1: the ring runs
  free, div at ring / N, no comparison), `sense_stuck0` (the lock sense stops clocking with its
  flags at 0: `ld_cmp` holds; the loop goes on). Each is read at the reference edge whose
  comparison it stops.
- RC replica: tau / target = (1 + rc_err)(1 + 0.03 (rtrim - 16)), `cal_q` = tau < 1, 1 ns after
  each reference edge for the rtrim of the cycle before; wrong for 2 edges after `cal_en` rises.

## Scenarios (34)

| # | name | what it checks |
|---|---|---|
| 1 | power_up_reset_no_unknown | from t = 0 (every flop X, as at power-up) rst_n falls at 1 ns, before the first clock edge, for 8 cycles; then 64 idle cycles, a read of all 16 addresses, a cold start to the lock flag and 50 cycles in lock: `$isunknown` on every register (90, from `xregs.sh`) and every output port (15) at each falling clock edge and 1 ps after rst_n falls; one X or Z anywhere fails |
| 2, 3 | cold_start_mode0_N16, cold_start_mode1_N24 | reset release, one CTRL write, lock flag under 5 us; band is the slowest not slower than the target (within the count's +-1), trim as the replica's table, the counts c_lo, c_mid (the band search's sixth count, read from `u_seq.cmid`) and c_hi within 1 of the stand-in's, pump code within the loop design's window (below), stored codes valid, controls released, the flag stays up 200 cycles |
| 4, 5 | mode_change_N16_to_N24_stored, ..._N24_to_N16_stored | use_stored: no search, stored band and pump code, at most 8 cycles of fmid, control at mid at release, lock flag within 600 ns of the write |
| 6, 7, 8 | band_search_lowest_code0, ..._highest_code31, ..._middle | search ends at band 0 (reference 6.5 GHz / 24), band 31 (2.15 GHz / 16) and a middle band (200 MHz, N = 24), each then locks with the checks of 2 |
| 9, 10 | uncovered_reference_below_N16, ..._above_N24 | reference 15 % below the lowest band edge (N = 16) and 15 % above the highest (N = 24): FAIL, cal_fail (port and STATUS), lock flag never, injection never, band 31 / 0, the Kd test fails, codes not valid |
| 11 | loss_of_lock_and_relock | one bad cycle keeps the flag; a held error drops it (7 cycles) and sets lol; relock after the error goes, no recalibration, lol sticky, cleared by a write of 1 |
| 12 | loss_of_lock_auto_recalibration | no relock: recalibration 513 cycles after the loss, then lock |
| 13 | loss_of_lock_wait_without_recal | no_recal = 1: 700 bad cycles, still RUN; relock when the error goes |
| 14 | registers_every_field | reset values of all 16 addresses; CTRL fields; reserved bits; code registers under override; bus_err set, kept by a write of 0, cleared by a write of 1; start reads 0 and starts |
| 15 | manual_code_override | override: no trim or search, written codes on the outputs, lock; live writes reach band and icp in 2 cycles; manual codes not valid |
| 16 | bad_address_write | writes to SEQ, KDLO, KDHI, 0xA-0xF refused with bus_err, no register changed, 0xA-0xF read 0 |
| 17 | bad_override_out_of_range | band 32, icp 0, icp 64, rtrim 32, band 0xFF, icp 0xC1, a code write without override and one while busy: refused, bus_err, codes unchanged |
| 18 | start_while_calibrating | CTRL write with start in the search: refused whole, bus_err, busy, one calibration only, lock in the first mode |
| 19 | reset_during_calibration | rst_n between edges in KDLO: every output and register at its reset value at once; a cold start then locks |
| 20 | disable_during_calibration | enable 0 in a search: controls off 2 cycles after the write, stored codes kept; enable with use_stored locks without a search |
| 21 | mode_written_while_calibrating | accepted, acted on after the first mode's calibration, locks in the new mode |
| 22 | start_without_enable | start with enable 0: no sequence, bus_err |
| 23 | use_stored_without_valid_codes | mode change with use_stored to a mode with no valid codes: a search, then lock |
| 24 | start_calibration_from_run | start in RUN: flag drops without lol, recalibration, lock |
| 25 | trim_at_range_ends | replica 40 % short: trim 31, 90 % long: trim 0, trim_end set in both, clear at mid |
| 26 | pump_code_range | S = 0.3 /V: code clamped to 63; S = 4 /V and 6 /V: small codes (9 and 6), each within the loop design's window |
| 27 | loss_of_lock_criterion | 3 bad cycles in a row keep the flag; one cycle in two bad drops it; relock |
| 28, 29, 30 | stopped_comparisons_divider_stalled, ..._injection_off, ..._flags_stuck_0 | the specification's "a loop whose comparisons stop (divider stalled, injection off, lock-sense flags stuck) never claiming or keeping lock": from lock (cold start, N = 16), the stop drops the flag within 10 cycles and sets lol, no relock in the 400 stopped cycles that follow; from a cold start stopped at the release into RUN, no lock flag in 600 cycles; in both, lock within 300 cycles once the comparisons go on |
| 31 | lock_sense_change_at_clock_edge | the lock sense's change on the logic's rising clock edge: `sense_dly_ps` = Tref with the pattern -20, +20, -20 ... ps, so the changes fall 20 ps before and 20 ps after a rising edge in turn (a rising-edge sample reads two changes, then none); from reset a cold start (N = 16) must lock with the checks of 2 and hold the flag 600 cycles with lol clear; premises: each change's offset from the nearest rising edge (-20.0 and +20.0 ps both seen) and a comparison in each of the 600 cycles |
| 32 | loss_of_lock_one_bad_cycle_in_six | in lock, 100 times one flagged comparison (40 ps for one cycle) and five good ones: 600 cycles at one bad in six, under the criterion's one in five; the flag must hold, lol clear; premises: 100 comparisons flagged, 100 bad cycles seen by the detector while locked, its leaky count reaching 4 |
| 33 | manual_code_write_clears_valid | both modes calibrated, then with override each of BAND0, ICP0, BAND1, ICP1 written once in RUN: that mode's valid bit reads 0 ("rotrak logic: register map, sequencer and start-up timing", register map, SEQ), the other mode's 1, the register the value written, state RUN; a calibration of that mode sets the bit again before the next write; last, BAND1 written and override off, a mode change to N = 24 with use_stored searches (codes not valid), locks with the checks of 2, valid1 set again |
| 34 | synchronisers_in_netlist | `syncs.py` on Yosys's `synth -flatten` netlist: `ld_up`, `ld_dn`, `ld_cmp` each port, falling-edge flop, rising-edge flop, rising-edge flop, and `cal_q` port, flop, flop (all on `clk_ref`), with nothing else on the port or the first flops' outputs; every flop whose data reach, through any logic, a flop of the other clock, an asynchronous input or a clock port is a first stage: plain flop (no enable or synchronous reset), D wired straight to its one source, output only on the D of a rising-edge flop of its own clock; at least one crossing each way (div to clk_ref, clk_ref to div); `clk_ref` and `div` only on clock pins, `rst_n` only on asynchronous resets; no latch |

**The pump-code check** (every scenario that calibrates: 2, 3, 6-8, 19, 21, 23-26) does not
repeat the logic's arithmetic. The code the loop design asks for follows from the stand-in's
known tuning and the design alpha (docs/architecture.md, "Loop design values": alpha = Kp Kd N =
2.0e-5 A/V, Icp = code x 0.5 uA): at the lock (f = N fref) the period's slope is |Kd| = S f0(b) /
(N fref)^2, so k_alpha = alpha N fref / (0.5 uA x S f0(b)). The logic scales it by its trim fold
(60 + 12) / (60 + rtrim) and aims at 0.9505 of it at the nominal trim 12 (docs/registers.md,
"Calibration steps": KX / 72 = 608.3 against alpha / 0.5 uA x 80 x 2 x 0.1 V = 640); the
stand-in's pump step and capacitor are fixed, so both factors enter the expected code as they
are. The window around it comes from the counts' quantisation only: each count within 1 of the
stand-in's real count (checked on its own), which moves the slope estimate's square Q =
d^2 - 8 K M by d within 2 of the real d0, |K| <= 4 and |M| <= |r_mid - 80| + 1, then the clamp to
d^2/4 .. 4 d^2, and 0.5 for the rounding (tb_rotrak.sv, icp_window): about -17 % to +28 % at
the cold starts (e.g. 23 in 20.19 to 31.25, design 24.35), -10 % to +10 % at S = 4 /V. A factor
of 2 in the logic's formula fails it, checked on copies of rtl/ (2026-12-20, `sh
benches/logic/run.sh` from a copy of the tree): 4 KX^2 made 16 KX^2 in rotrak_pump.sv (codes x2:
44 to 49 at the cold starts), the clamped Q taken x4 (codes /2: 11 to 13), and M0 = 38 (the value
docs/registers.md named before, codes x1.44): failures = 11 each (cases 2, 3, 6, 7, 8, 19, 21,
23, 24, 25, 26).

**The pump constant** (the same scenarios). The window cannot pin KX: a KX 9 % high (47742 for
43800 in rtl/rotrak_seq.sv) moved the cold starts' codes from 22-24 to 24-27 and left every
scenario inside its window (failures = 0; 2026-12-21, on a copy of the tree as below). So
check_cal also takes the whole counts that the logic read (c_lo and c_mid over 160 cycles, c_hi
over 80, each checked within 1 of the stand-in's) and the trim, and works the rule of
docs/registers.md ("Calibration steps") in real numbers on the pump's scale (c_hi doubled) with
the design's constant in place of KX: Q = d^2 - 8 (2 c_hi + c_lo - 2 c_mid) (c_mid - 160) clamped
to d^2/4 .. 4 d^2, d = 2 c_hi - c_lo, x = LEVEL x 1280 x 72 / ((60 + rtrim) sqrt(Q)) with LEVEL =
KX_R / 92160 (KX_R = 87600, the logic's PUMP_KX written in the bench); the code must lie within
0.5 + 0.001 x of x, at most 63 (tb_rotrak.sv, icp_from_counts). This check shares the rule with the logic,
not its integer steps; the window above stays the check of the rule. On copies of the tree
(2026-12-21, `rm -rf /tmp/ck-kx && mkdir -p /tmp/ck-kx/benches && cp -r rtl /tmp/ck-kx/ && cp -r
benches/logic /tmp/ck-kx/benches/ && ln -s $PWD/.venv /tmp/ck-kx/.venv && cd /tmp/ck-kx && sed -i
's/PUMP_KX      = 43800/PUMP_KX      = 47742/' rtl/rotrak_seq.sv && SIGNOFF_DIR=/tmp/ck-kx/out sh
benches/logic/run.sh`): KX x 1.09 (47742) failures = 10 (cases 2, 3, 6, 7, 8, 19, 21, 23, 24,
25), KX x 0.92 (40296) 11 (those and 26), KX x 1.03 (45114) 7, x 1.02 (44676) 7, x 0.98 (42924)
4 (with all three counts over 80 cycles and KX 43800). With c_lo and c_mid over 160 cycles
(2026-12-24, the same copies with 87600 in place of 43800): KX x 1.09 (95484) failures = 13, x
1.02 (89352) 7, x 0.98 (85848) 6.

**The reset test** caught the trim_end flop without its reset, on a copy of the tree
(2026-12-20): `rm -rf /tmp/lg-trimend && mkdir -p /tmp/lg-trimend/benches && cp -r rtl
/tmp/lg-trimend/ && cp -r benches/logic /tmp/lg-trimend/benches/ && cd /tmp/lg-trimend && sed -i
'/^      trim_end     <= 1.b0;$/d' rtl/rotrak_seq.sv && SIGNOFF_DIR=/tmp/lg-trimend/out sh
benches/logic/run.sh` gave `case 1 power_up_reset_no_unknown: MISS, ... 179 scans with an
unknown, register reads UNKNOWN, ...; first at 1.001 ns (state 0): 1 unknown: u_seq.trim_end`,
failures = 1, cases = 27 (every other case passed: trim_end is set at the first trim's end).

Every scenario also fails if the lock flag ever rose before the stand-in had made 32 good
comparisons in a row (both flags 0, `ld_cmp` changed; its `good_run`, counted as they reach the
pins, so that a change at the clock edge does not confuse it), or if a code output left its stored value for a cycle where it should hold it
(`band`/`icp` in PRESET and RUN, `rtrim` outside TRIM; docs/failures/logic-commit-one-cycle-detour.md).

Register fields, where each is written and read: CTRL enable, mode, use_stored, override,
no_recal, reserved (14), start (14, 18, 22, 24); STATUS locked, cal_done, active_mode, busy (2-8
and every check of a lock), lol (11, 12), cal_fail (9, 10), bus_err (14, 16, 17, 18, 22), trim_end
(25); SEQ state and valid bits (2-10, 14, 15, 20); RTRIM, BAND0, ICP0, BAND1, ICP1 (14, 15, 17,
and read after each calibration); KDLO, KDHI (read after each calibration, 9, 10); every register
and output free of X and Z from reset on (1).

## Figures of the run (2026-12-22 08:01 UTC, `signoff sim signoff/rotrak.toml logic --corner tt --out build/lg-final`, tree at cdd377a)

failures = 0, cases = 34 (every listed scenario ran once). Power-up: 93 registers and 15 outputs
scanned 1114 times, none unknown (90 before the three falling-edge captures). Cold start (250 MHz):
release 884 cycles after the enabling write in both modes; lock flag 3.771 us (N = 16) and 3.759
us (N = 24) after reset release, as in the run before the captures (2026-12-21 20:08 UTC, `--out
build/lg-lock`, cases = 30). Pump codes 22 to 24 at S = 1.5 /V (design 22.26 to 24.40; from the
counts 22.19 to 24.33), 63, 9 and 6 at S = 0.3, 4 and 6 /V (design 119.42, 8.77, 5.94; from the
counts 91.20, 8.59, 5.96). Mode change with stored codes: lock flag 240 ns (16 to 24) and 260 ns
(24 to 16) after the write. Stopped comparisons: the flag dropped 7, 7 and 7 cycles after the stop
(divider stalled, injection off, flags stuck at 0; the last was 6 before the stand-in read
`sense_stuck0` at the reference edge rather than 150 ps after it, so the stop written 10 ps after
an edge now takes the next comparison), no relock while stopped, no lock flag in 600 cycles
stopped from the release, lock once going again. Change at the clock edge (31): 678 changes of
`ld_cmp`, -20.0 to +20.0 ps from the nearest rising edge, lock, then 599 comparisons in the 600
cycles watched, the flag held. One bad cycle in six (32): 100 comparisons flagged, 100 bad cycles
seen while locked, the leaky count up to 4, the flag held. Valid bits (33): SEQ 18, 28, 28, 18
after the writes of ICP1, BAND0, ICP0, BAND1 (the written mode's bit 0, the other's 1), then the
mode change with use_stored searched once and locked (SEQ 38). Synchronisers (34): 441 flops (420
on `clk_ref`, 21 on `div`), crossings div to clk_ref 10 bits and clk_ref to div 1 bit, no miss.
The acquisition in these is the stand-in's, not the core's. The bench took 7.0 s on its own
(`sh benches/logic/run.sh`, 2026-12-22, with the machine's 8 cores loaded about 8.7) against 4.5 s
for the tree before (30 scenarios, no structural check) in the same minute; the structural check
(about 4 s, Yosys) runs beside the simulation (about 5 s).

## Planted bugs (tests/test_logic_bugs.py)

Each patch of tests/cases/logic_bugs/ (first lines: a deliberate test bug) is applied to a copy of
rtl/ and this folder, and the bench runs there; the test asks for failures > 0 and a MISS of the
scenario named here (2026-12-22 08:03 UTC, tree at cdd377a, each copy run by the test):

| patch | bug | caught by | also MISS |
|---|---|---|---|
| no_lock_sense_synchronisers | `ld_up`, `ld_dn`, `ld_cmp` straight into the detector's logic | 34 (ports with logic loads) | 31 (no lock flag in 2000 cycles) |
| loss_count_never_leaks | the loss count takes nothing for a good cycle | 32 (the flag fell at the 4th bad cycle) | none |
| manual_write_keeps_valid | a manual code write leaves its mode's valid bit set | 33 (SEQ 38 after every write; the use_stored mode change took the manual band 3 with no search) | none |
| ld_cmp_rising_edge | `ld_cmp` captured on the rising edge again | 31 (no lock flag in 2000 cycles: the samples alternately read two changes and none) | 34 (a rising-edge first stage) |

The same test runs the clean copy (failures = 0, cases = 34) and one whose structural check
cannot run (Yosys given a pass that does not exist: the bench exits non-zero with no figure), and
checks syncs.py on the real netlist with one fault wired into a copy of it: a load on `cal_q`'s
first flop or on `ld_up`'s second, an inverter between a gray bit or the count enable and its
first stage, `div` on a flop's D, `rst_n` into logic (each a miss), and a port removed (the check
cannot run).

## The pump-code datapath against the one it replaced (tb_pump_equiv.sv, run_pump_equiv.sh)

`sh benches/logic/run_pump_equiv.sh [folder]` (not a signoff bench; Verilator 5.046, about 3
minutes) runs rtl/rotrak_pump.sv, the serial datapath, against the single-cycle CALC arithmetic
of rtl/rotrak_seq.sv at commit 256ff19 (copied into the bench as a function) on inputs the
sequencer can give it (c_lo <= 80, c_hi >= 80, c_hi > c_lo, any c_mid, rtrim 0..31): every rtrim
with c_lo 50..80, c_mid 55..115, c_hi 80..135 (3 386 720 sets), every rtrim with edge values
(25 792), 10^6 random sets over the whole range (xorshift32, fixed seed) and 41 with calc_go
before the pre has finished. 2026-12-20: vectors = 4412553, mismatches = 0 (every code 0..63
seen). It can fail (copies of rotrak_pump.sv, 2026-12-20): the SAR's `<=` made `<`,
mismatches = 255191; in the first serial form (the SAR on (2k - 1)^2 Q, commit 2ccf406) the same
change gave 4022 and the Q accumulator 3 bits too narrow 115967.

## What this bench does not show

- Metastability: no simulation shows it. The structural check (34) shows that each asynchronous
  input has its synchroniser in the synthesised netlist, not the flow's timing: whether the
  falling-edge capture lies inside the lock-sense inputs' window is the SDC's ("rotrak logic:
  register map, sequencer and start-up timing", section "Timing the flow must hold"). A change near the falling edge is outside that timing and is not
  a scenario.

- Scenarios 28 to 30 stop the comparisons in the stand-in, not in the core: that the real
  lock_sense's `ld_cmp` holds when no window comes and changes in every one is its block bench's
  (benches/blocks/lock_sense.py). A sense that goes on clocking with its flags stuck at 0 (ld_cmp
  still changing) is not caught, by design. With the detector of before (a cycle good when both
  flags are 0), 28 to 30 fail: on a copy of the tree (2026-12-21, `rm -rf /tmp/ck-lock && mkdir -p
  /tmp/ck-lock/benches && cp -r rtl /tmp/ck-lock/ && cp -r benches/logic /tmp/ck-lock/benches/ &&
  ln -s $PWD/.venv /tmp/ck-lock/.venv && cd /tmp/ck-lock && sed -i 's/  assign bad = up_s | dn_s |
  (cmp_s == cmp_d);/  assign bad = up_s | dn_s;/' rtl/rotrak_lockdet.sv && SIGNOFF_DIR=/tmp/ck-lock/out
  sh benches/logic/run.sh`) failures = 3 (cases 28, 29, 30: the flag kept for the 20 cycles
  watched, lol 0, and a lock flag in the stopped cycles after release).
- The stand-in's flags are good before the first injection, so the bench cannot tell whether the
  4 blank cycles after release are needed (a run without them also passes).
- It checks the logic's decisions, not the analog timing of the real core (band settling, the
  filter's force settling at a corner, the lock-sense delay): those come with the model's d_cosim
  run and the transistor deck.
- The stand-in's tuning is a straight line, so the curvature term of the pump code's Q
  (c_hi + c_lo - 2 c_mid) is 0 but for the counts' rounding: an error in that term alone (its sign,
  a factor) would stay inside the window. The equivalence bench above shows that the serial
  datapath gives the codes of the single-cycle one, not that the rule is right; the model bench,
  whose ring bends, does.
- The reset test needs a four-state simulator: under Verilator (two-state) it passes whatever the
  reset does.
- The signoff bench runs Icarus only. The same bench also builds and runs under Verilator 5.046
  (`sh benches/logic/xregs.sh build/x/xregs.svh`, then `verilator --binary --timing -j 1
  -Wno-fatal -Wno-lint -Wno-style --top-module tb_rotrak -Ibuild/x rtl/*.sv
  benches/logic/core_standin.sv benches/logic/tb_rotrak.sv`, run by hand on 2026-12-20):
  failures = 0, cases = 27. Its counts differ from Icarus's by one here and there (the `div`
  phase against the window), and so the pump codes (25 against 23 in the N = 16 cold start, both
  within the window).
