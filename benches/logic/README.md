# Logic bench

`signoff sim signoff/rotrak.toml logic --corner tt --out build/logic` (the `logic` command bench,
`no_corners`) runs `benches/logic/run.sh`: Icarus 13 (`iverilog -g2012`) compiles `rtl/*.sv` with
`core_standin.sv` (a behavioural stand-in of the analog core) and `tb_rotrak.sv` (the scenarios),
then `vvp` runs them. It prints one line a scenario (`case NN name: pass|MISS, ...`), then
`failures = N` and `cases = M`. The runner exits non-zero when compilation or simulation fails or
either counts line is missing; a failing scenario only counts in `failures` and stays listed.
Everything is fixed (no random numbers); every wait is a bounded count of reference cycles, and a
watchdog on simulated time (2 ms) stops a runaway run without a counts line. While debugging,
`vvp -n build/logic/.../tb_rotrak.vvp +trace` prints each state change.

## The stand-in (core_standin.sv)

Not the core: a table and a few rules, so that the logic's decisions can be checked against
figures the bench computes itself.
- Ring f = f0(band) (1 + S (v - 0.40 V)), f0(0) = 6.6 GHz to f0(31) = 2.2 GHz in equal ratios
  (3.6 % a band), S = 1.5 /V (a scenario may set it); `div` = f / N, or the reference frequency
  while injecting.
- Forces: fmid 0.40 V, flo 0.30 V, fhi 0.50 V, each taking hold 10 ns after it is applied.
- Loop: v += icp x 0.5 uA x e / 0.52 pF each reference cycle, e = N / f - Tref, clamped to 0.25 to
  0.55 V; `ld_up` / `ld_dn` = e beyond +-10 ps, 150 ps after each reference edge. The bench can add
  a phase error (`e_dist_ps`) and freeze the control (`dist_hold`).
- RC replica: tau / target = (1 + rc_err)(1 + 0.03 (rtrim - 16)), `cal_q` = tau < 1, 1 ns after
  each reference edge for the rtrim of the cycle before; wrong for 2 edges after `cal_en` rises.

## Scenarios (26)

| # | name | what it checks |
|---|---|---|
| 1, 2 | cold_start_mode0_N16, cold_start_mode1_N24 | reset release, one CTRL write, lock flag under 5 us; band is the slowest not slower than the target (within the count's +-1), trim as the replica's table, the counts c_lo, c_mid (the band search's sixth count, read from `u_seq.cmid`) and c_hi within 1 of the stand-in's, pump code as rtl/rotrak_seq.sv's CALC (round(43800 / ((60 + rtrim) sqrt(Q))), Q from the three counts; docs/registers.md, "Calibration steps"), recomputed by the bench in the same integer arithmetic, stored codes valid, controls released, the flag stays up 200 cycles |
| 3, 4 | mode_change_N16_to_N24_stored, ..._N24_to_N16_stored | use_stored: no search, stored band and pump code, at most 8 cycles of fmid, control at mid at release, lock flag within 600 ns of the write |
| 5, 6, 7 | band_search_lowest_code0, ..._highest_code31, ..._middle | search ends at band 0 (reference 6.5 GHz / 24), band 31 (2.15 GHz / 16) and a middle band (200 MHz, N = 24), each then locks with the checks of 1 |
| 8, 9 | uncovered_reference_below_N16, ..._above_N24 | reference 15 % below the lowest band edge (N = 16) and 15 % above the highest (N = 24): FAIL, cal_fail (port and STATUS), lock flag never, injection never, band 31 / 0, the Kd test fails, codes not valid |
| 10 | loss_of_lock_and_relock | one bad cycle keeps the flag; a held error drops it (7 cycles) and sets lol; relock after the error goes, no recalibration, lol sticky, cleared by a write of 1 |
| 11 | loss_of_lock_auto_recalibration | no relock: recalibration 513 cycles after the loss, then lock |
| 12 | loss_of_lock_wait_without_recal | no_recal = 1: 700 bad cycles, still RUN; relock when the error goes |
| 13 | registers_every_field | reset values of all 16 addresses; CTRL fields; reserved bits; code registers under override; bus_err set, kept by a write of 0, cleared by a write of 1; start reads 0 and starts |
| 14 | manual_code_override | override: no trim or search, written codes on the outputs, lock; live writes reach band and icp in 2 cycles; manual codes not valid |
| 15 | bad_address_write | writes to SEQ, KDLO, KDHI, 0xA-0xF refused with bus_err, no register changed, 0xA-0xF read 0 |
| 16 | bad_override_out_of_range | band 32, icp 0, icp 64, rtrim 32, band 0xFF, icp 0xC1, a code write without override and one while busy: refused, bus_err, codes unchanged |
| 17 | start_while_calibrating | CTRL write with start in the search: refused whole, bus_err, busy, one calibration only, lock in the first mode |
| 18 | reset_during_calibration | rst_n between edges in KDLO: every output and register at its reset value at once; a cold start then locks |
| 19 | disable_during_calibration | enable 0 in a search: controls off 2 cycles after the write, stored codes kept; enable with use_stored locks without a search |
| 20 | mode_written_while_calibrating | accepted, acted on after the first mode's calibration, locks in the new mode |
| 21 | start_without_enable | start with enable 0: no sequence, bus_err |
| 22 | use_stored_without_valid_codes | mode change with use_stored to a mode with no valid codes: a search, then lock |
| 23 | start_calibration_from_run | start in RUN: flag drops without lol, recalibration, lock |
| 24 | trim_at_range_ends | replica 40 % short: trim 31, 90 % long: trim 0, trim_end set in both, clear at mid |
| 25 | pump_code_range | S = 0.3 /V: code clamped to 63; S = 4 /V: 9; S = 6 /V: 6 (each against the formula) |
| 26 | loss_of_lock_criterion | 3 bad cycles in a row keep the flag; one cycle in two bad drops it; relock |

Every scenario also fails if the lock flag ever rose before the stand-in's flags had been good for
32 cycles in a row, or if a code output left its stored value for a cycle where it should hold it
(`band`/`icp` in PRESET and RUN, `rtrim` outside TRIM; docs/failures/logic-commit-one-cycle-detour.md).

Register fields, where each is written and read: CTRL enable, mode, use_stored, override,
no_recal, reserved (13), start (13, 17, 21, 23); STATUS locked, cal_done, active_mode, busy (1-7
and every check of a lock), lol (10, 11), cal_fail (8, 9), bus_err (13, 15, 16, 17, 21), trim_end
(24); SEQ state and valid bits (1-9, 13, 14, 19); RTRIM, BAND0, ICP0, BAND1, ICP1 (13, 14, 16,
and read after each calibration); KDLO, KDHI (read after each calibration, 8, 9).

## Figures of the run (2026-12-19, `signoff sim signoff/rotrak.toml logic --out build/bw-logic`)

failures = 0, cases = 26. Cold start (250 MHz): release 862 cycles after the enabling write in both
modes (770 before the band search's sixth count); lock flag 3.683 us (N = 16) and 3.671 us
(N = 24) after reset release. Mode change with stored codes: lock flag 240 ns (16 to 24) and
260 ns (24 to 16) after the write. The acquisition in these is the stand-in's, not the core's.

## What this bench does not show

- The stand-in's flags stay at their last values between injections and are good before the
  first one, so the bench cannot tell whether the 4 blank cycles after release are needed
  (a run without them also passes); nor does it model a loop in which no injection happens.
- It checks the logic's decisions, not the analog timing of the real core (band settling, the
  filter's force settling at a corner, the lock-sense delay): those come with the model's d_cosim
  run and the transistor deck.
- The signoff bench runs Icarus only. The same bench also builds and runs under Verilator 5.046
  (`verilator --binary --timing -j 1 -Wno-fatal -Wno-lint -Wno-style --top-module tb_rotrak
  rtl/*.sv benches/logic/core_standin.sv benches/logic/tb_rotrak.sv`, run by hand on 2026-12-19):
  failures = 0, cases = 26. Its counts differ from Icarus's by one here and there (the `div`
  phase against the window), and so the pump codes (27 or 28 against 26 in the cold starts). That
  run was made on the pump code of before the corners fix (docs/failures/model-bandwidth-corners.md,
  attempt 2) and not repeated.
