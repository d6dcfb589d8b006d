# rotrak logic: register map, sequencer and start-up timing

The logic (`rtl/`, top `rotrak_ctrl`) runs on the reference clock `clk_ref` (250 MHz, 4 ns a cycle)
with an asynchronous active-low reset `rst_n`. Its ports are those of the interfaces fixed for
this session ("Logic top"). Every figure on this page is a count of reference cycles set by a
parameter of the RTL (named in brackets); the times in ns assume the 250 MHz reference. Figures
measured by the logic bench say so and name the run.

## Bus

APB-style, zero wait states: `pready` is always 1. A write takes effect at the rising edge of
`clk_ref` where `psel & penable & pwrite` is 1; `prdata` is combinational from `paddr` while `psel`
is 1 (0 while `psel` is 0). Reads have no side effects. Data are 8 bits, addresses 4 bits.

## Register map

| addr | name | bits | field | reset | access | meaning |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | `enable` | 0 | RW | 1 runs the sequencer; 0 stops it: state IDLE 1 cycle after the write, every analog control off after 2, `locked` 0 after 3; stored codes are kept |
| | | 1 | `mode` | 0 | RW | requested mode: 0 is N = 16 (4.0 GHz, `nsel` = 0), 1 is N = 24 (6.0 GHz, `nsel` = 1) |
| | | 2 | `use_stored` | 0 | RW | 1: a mode change (or an enable) whose mode has valid stored codes skips trim, band search and Kd, and presets the stored codes |
| | | 3 | `override` | 0 | RW | manual code override: 1 makes BAND0..ICP1 and RTRIM writable; a sequence then skips trim, search and Kd and uses the codes as written; in RUN a write to the active mode's codes reaches `band`/`icp` 2 cycles after the write |
| | | 4 | `no_recal` | 0 | RW | after a loss of lock: 0 recalibrates (trim, search, Kd) if the loop has not relocked within 512 cycles; 1 only waits for relock, without end (reset 0, so a plain CTRL = `enable` write keeps the recalibration) |
| | | 6:5 | - | 0 | R | reserved, read 0, written bits ignored |
| | | 7 | `start` | 0 | W | write 1: start a calibration (trim, band search, Kd, pump code) of the requested mode; reads 0 |
| 0x1 | STATUS | 0 | `locked` | 0 | R | lock flag (also the `locked` port) |
| | | 1 | `lol` | 0 | R/W1C | loss of lock, sticky: set when `locked` falls because of bad cycles; a write of 1 clears it |
| | | 2 | `cal_done` | 0 | R | the sequence has passed calibration: set on entering PRESET (codes ready, from calibration, stored codes or override) or FAIL; cleared when a new sequence starts |
| | | 3 | `cal_fail` | 0 | R | last calibration failed (also the `cal_fail` port): the target is outside the chosen band's forced reach (c_lo <= 160, c_hi >= 80 and 2 c_hi > c_lo do not hold: c_lo over 160 cycles, c_hi over 80); cleared when a new sequence starts |
| | | 4 | `bus_err` | 0 | R/W1C | sticky: a bus write was refused (see "Bad input"); a write of 1 clears it |
| | | 5 | `active_mode` | 0 | R | mode that `nsel` and the codes in use belong to |
| | | 6 | `trim_end` | 0 | R | the last trim ended at code 0 or 31 (the replica may be outside the trim range); information only |
| | | 7 | `busy` | 0 | R | 1 in BIAS, TRIM, BAND, KDLO, KDHI, CALC, PRESET |
| 0x2 | SEQ | 3:0 | `state` | 0 | R | sequencer state (table below) |
| | | 4 | `valid0` | 0 | R | stored codes of mode 0 come from a successful calibration (cleared by a manual write of BAND0 or ICP0) |
| | | 5 | `valid1` | 0 | R | same for mode 1 |
| | | 7:6 | - | 0 | R | read 0 |
| 0x3 | RTRIM | 4:0 | `rtrim` | 0x10 | R, W if `override` | stored filter time-constant trim (shared by both modes: the RC does not depend on N); written by each trim |
| 0x4 | BAND0 | 4:0 | `band0` | 0x10 | R, W if `override` | stored band code of mode 0 (0 fastest, 31 slowest); a manual write clears `valid0` |
| 0x5 | ICP0 | 5:0 | `icp0` | 0x14 | R, W if `override` | stored pump code of mode 0 (1..63, Icp = code x 0.5 uA); a manual write clears `valid0` |
| 0x6 | BAND1 | 4:0 | `band1` | 0x10 | R, W if `override` | stored band code of mode 1; a manual write clears `valid1` |
| 0x7 | ICP1 | 5:0 | `icp1` | 0x14 | R, W if `override` | stored pump code of mode 1; a manual write clears `valid1` |
| 0x8 | KDLO | 7:0 | `c_lo` | 0 | R | div count over 160 cycles with `flo` = 1, last calibration (255 if it was 255 or more) |
| 0x9 | KDHI | 7:0 | `c_hi` | 0 | R | div count over 80 cycles with `fhi` = 1, last calibration |
| 0xA-0xF | - | - | - | - | - | unmapped: read 0; a write is refused |

Unused bits of a register read 0. Stored codes and their valid bits are reset by `rst_n` only.

The map's one source is docs/regmap.toml: this table, the RTL's constants (rtl/rotrak_regs.sv,
rtl/rotrak_codes.sv) and the logic bench's expectations are checked against it each way
(tests/test_regmap.py); `python3 tools/regmap.py table` prints the table from it.

## Driver recipes

| to | bus writes (after reset release) | then |
|---|---|---|
| cold start in mode M | CTRL = 0x01 (M = 0) or 0x03 (M = 1); 0x81 / 0x83 (with `start`) does the same | bias, trim, search, Kd, pump code, release; STATUS.locked (and the `locked` port) rises; or STATUS.cal_fail with state FAIL |
| calibrate the other mode too | CTRL = `enable` with the other `mode`, `use_stored` = 0 | search for it (trim kept), lock; both valid bits set |
| mode change with stored codes | CTRL = `enable` + `use_stored` + new `mode` (0x05 to N = 16, 0x07 to N = 24) | PRESET 6 cycles, release, lock; a search only if that mode's codes are not valid |
| recalibrate | CTRL = current value + `start` (e.g. 0x87) | trim, search, Kd of the requested mode, release, lock |
| manual codes | CTRL = 0x08 (`override`), then RTRIM, BANDx, ICPx, then CTRL = 0x09 / 0x0B | bias, PRESET with the written codes, release, lock; later writes of the active mode's codes reach `band`/`icp` 2 cycles after the write |
| clear sticky bits | STATUS = 0x12 (lol and bus_err), or 0x02 / 0x10 | |
| stop | CTRL = 0x00 | IDLE at once, every control off, codes kept |

## Sequencer states (SEQ.state)

| code | state | outputs (others 0) | leaves |
|---|---|---|---|
| 0 | IDLE | none: `bias_en`, `cal_en`, `inj_en`, forces and `div_rstb` all 0 | `enable` = 1 |
| 1 | BIAS | `bias_en`, `fmid` | after 16 cycles [BIAS_CYC]: TRIM, or PRESET when the codes are not calibrated (override, or use_stored with valid codes and no start) |
| 2 | TRIM | `bias_en`, `fmid`, `cal_en`; `rtrim` = SAR trial | after 4 + 5 x 7 cycles [TRIM_WARM, TRIM_BIT]: BAND |
| 3 | BAND | `bias_en`, `fmid`, `div_rstb`; `band` = trial, then the result | after 5 search counts and one count at the result: KDLO |
| 4 | KDLO | `bias_en`, `flo`, `div_rstb`; `band` = search result | after one count: KDHI |
| 5 | KDHI | `bias_en`, `fhi`, `div_rstb`; the pump code's first part runs (see "Calibration steps") | after one count: CALC, or FAIL |
| 6 | CALC | `bias_en`, `fmid`, `div_rstb` | pump code computed and stored: PRESET |
| 7 | PRESET | `bias_en`, `fmid`; `band`, `icp` = codes of the active mode; `div_rstb` = 0 (divider restarts in phase at release) | after 6 cycles [PRESET_CYC]: RUN |
| 8 | RUN | `bias_en`, `inj_en`, `div_rstb`; lock detector on | start, mode change, auto recalibration, disable |
| 9 | FAIL | `bias_en`, `fmid`, `div_rstb`; `cal_fail` = 1; `band` = search result | start, mode change, disable |

`nsel` is the active mode in every state. `rtrim` is the stored trim except in TRIM; `band` and
`icp` are the active mode's stored codes except where the table says otherwise (so after reset
they are 16, 20 and 16 with every control 0). All outputs are registered (one cycle after the
state that sets them), so no output glitches. `locked` falls 3 cycles after a write that leaves
RUN (start or mode change): the sequencer leaves RUN 1 cycle after the write, `inj_en` falls the
next, and the detector clears the flag on the next.

What starts a sequence (checked in IDLE, RUN and FAIL; `enable` = 0 wins everywhere):
- IDLE and `enable` = 1: BIAS with the requested mode; a cold start is reset release, then one
  write CTRL = `enable` (+ `mode`), or CTRL = `enable | start` (+ `mode`).
- RUN or FAIL and `start`: TRIM (the bias is already on), or PRESET with `override`.
- RUN or FAIL and `mode` differs from the active mode: the active mode follows; PRESET at once
  when `override`, or `use_stored` and the new mode's codes are valid; else BAND (a search for the
  new mode; the trim is kept). A mode written while the sequencer is busy is acted on when it
  reaches RUN or FAIL.
- RUN, `no_recal` = 0, and no relock within 512 cycles [RELOCK_CYC] of a loss of lock: TRIM.
  This fires once for each loss; if it does not lock after it, the logic waits in RUN.

## Calibration steps

- Trim: 5-bit SAR on `rtrim`, MSB first. Each bit sets the trial code, then waits 7 cycles: 2 for
  the replica (interfaces: "at least 2 reference cycles after a change of rtrim"), 2 for the
  synchroniser on `cal_q`, 1 for the registered output, 2 spare. `cal_q` = 1 (time constant too
  short) keeps the bit. The result is the largest code whose replica is still short of its
  target (within one LSB of it); it is stored at the end of TRIM.
- Band search: `inj_en` = 0, `fmid` = 1, binary over 5 steps (trial = result | bit, MSB first);
  a step keeps its bit when its count is at least 85 [KEEP_CNT]. The result is the slowest band
  whose count at mid control is at least 85, i.e. at least 6.25 % faster than the target there,
  so that the lock lies low in the band with reach above it for the temperature range
  (docs/architecture.md, "Band choice over temperature"). A reference above every band's count of
  85 ends at band 0, which still locks when its reach holds the target (the Kd check below); one
  below every band ends at band 31; beyond the reach both fail the Kd check. A sixth count, still
  with `fmid` = 1 and over 160 cycles [KD_CYC], is made at the result: c_mid, the chosen band's
  count at mid control, which the pump code uses to place the operating point on the tuning
  curve (not in the register map; the logic bench reads it from `u_seq.cmid`).
- Counting: `div` clocks a 10-bit gray counter in its own domain, enabled through a two-flop
  synchroniser clocked by `div` from a registered enable in the reference domain; its gray value
  reaches the reference domain through two flops. A count is: settle (8 cycles after a forcing
  or divider change [SETTLE_FORCE], 4 after a band change [SETTLE_BAND]), snapshot the stopped
  counter, enable for exactly 80 cycles (160 for c_mid and c_lo [KD_CYC]), then 13 cycles [DRAIN]
  for the enable to fall through the `div`-side synchroniser and the value to cross back, then
  difference with the snapshot. The two-edge delay of the `div`-side synchroniser is the same at
  start and stop, so the count is the number of `div` rising edges in the window; the drain is long enough for `div`
  down to about 50 MHz (ring 1.2 GHz at N = 24). `clk_ref` never samples `div`.
- Kd: counts c_lo with `flo` = 1 over 160 cycles and c_hi with `fhi` = 1 over 80 at the chosen
  band. Calibration fails (FAIL, `cal_fail` = 1, `locked` never set) unless c_lo <= 160, c_hi >= 80
  and 2 c_hi > c_lo (the target lies between the forced levels).
- Count windows: a count is within one of the real count x (floor(x) or floor(x) + 1, by the
  window's phase against `div`), and the code below goes as the parabola's slope, to which c_mid
  and c_lo weigh the most: at tt, N = 16 over 80 cycles each, a count of c_mid moved the code by
  about 11 %, one of c_lo by 6 % and one of c_hi by 1.5 % (the bw_circuit bench's readings: eight
  whole readings of one ring gave codes 20 to 24 and bandwidths of 10.25 to 13.00 MHz). Their
  window is therefore twice as long, 160 cycles, which halves their share; c_hi, the least
  weighty, stays at 80 cycles, and the cold start takes 640 ns more (docs/failures/
  bandwidth-circuit-counts.md).
- Pump code: alpha = (Icp / Tref) |Kd| N must meet its design value where the loop operates,
  i.e. at the control voltage where the chosen band runs at N x 250 MHz (the band is chosen fast
  at mid, so that point lies between flo and fmid). The counts are taken on the pump's scale,
  c_lo and c_mid over 160 cycles and c_hi doubled (c_hi2 = 2 c_hi; its count of lock 160). The ring's tuning curve bends (a large unstarved
  floor: at tt, N = 24 the counts were 69 / 82 / 87 at flo / fmid / fhi), so the secant from flo
  to fhi is not the slope there: at ss, N = 24 the model ring's slope at the lock was 1.69 times
  the secant (docs/failures/model-bandwidth-corners.md). The logic takes the slope of the
  parabola through the three counts at the count of lock, 160; with d = c_hi2 - c_lo,
      Q = d^2 - 8 (c_hi2 + c_lo - 2 c_mid) (c_mid - 160)  (= (2 c')^2, c' the counts a half span),
  clamped to d^2 / 4 .. 4 d^2 (a slope between half and twice the secant's), then
      icp = round(KX / ((M0 + rtrim) sqrt(Q))), half up, clamped to 1..63,
  KX = 87600 [PUMP_KX], M0 = 60 [PUMP_M0]. At Kd N = Tref c' / (160 h) (h the half span in
  volts) the design code is alpha 160 h / (I_lsb c'). The trim code rises with the passives' 1 / (R C)
  (the RC calibration sets k = 0.76 + 0.02 rtrim to about 1 / (rscale cscale)), and the pump's
  step (beta-multiplier bias, about 1 / R^2) and the integrator's gain (1 / C) rise with it;
  dividing by (M0 + rtrim) takes out the share that the model runs measured between ss
  (rtrim 2) and ff (rtrim 27): 1/72 a trim step at code 12, about 0.7 of the factor k's own
  0.02. KX sets the level a little above 10 MHz at tt (10.9 and 11.3 MHz in the offline
  evaluation of the model's parameters with whole counts; the model bench gave 8.6 and 11.3 MHz,
  its counts falling the other way at N = 16), because ss_cold, at the same trim code as ss, has
  a pump step 18 % smaller than ss (the bias current falls at 0 C) and the fold cannot tell the
  two apart (docs/failures/model-bandwidth-corners.md, attempt 2). The
  arithmetic is exact integer: the code is the largest k in 0..63 with (2k - 1)^2 (M0 + rtrim)^2 Q
  <= 4 KX^2 (0 gives 1), worked out serially, one add or subtract a cycle (rtl/rotrak_pump.sv).
  In KDHI, while c_hi is counted (c_lo, c_mid and rtrim are fixed by then), 41 cycles of the
  101: m^2 = (60 + rtrim)^2 by shift-add (7 cycles), L = floor(4 KX^2 / m^2) by restoring
  division (24), G = 16 (c_mid - c_lo)(c_mid - 160) by shift-add (10). In CALC (33 cycles), with
  c_hi2 + c_lo - 2 c_mid = d - 2 (c_mid - c_lo): Q = G + d (d - 8 (c_mid - 160)) and d^2 by
  shift-add on the bits of d (10), the clamp (1), X = floor(L / Q) by restoring division on the
  same subtractor (14; X of 2^14 or more, and Q = 0, give 63), then a 6-step SAR on k with
  (2k - 1)^2 <= X, the square updated by adds, (u + 2b)^2 = u^2 + 4bu + 4b^2 for the bit b under
  trial (6), and the store (1). For whole numbers, x m^2 <= 4 KX^2 exactly when x <= L, and
  (2k - 1)^2 Q <= L exactly when (2k - 1)^2 <= X, so the code is the same as that of the rule
  worked out in one cycle (the CALC of before, 11 cycles): benches/logic/run_pump_equiv.sh
  compares the two on 4 412 553 sets of counts and trim codes (every trim code with c_lo 50..80,
  c_mid 55..115, c_hi 80..135; edge values; 10^6 random sets over the whole range, fixed seed)
  and found no difference (2026-12-20). Band and pump
  code are then stored for the mode and its valid bit set.
  Each count is within one of the true edge count (the window's phase against `div`): with
  c_lo and c_mid over 160 cycles the code moves by about 5 to 10 % between the eight whole
  readings of one ring (the bw_circuit bench), against 10 to 20 % with all three over 80. The
  band search's windows stay at 80 cycles (interfaces).
- Preset and release: 6 cycles with `fmid` = 1, `inj_en` = 0 and the divider held in reset, then
  `fmid` = 0, `inj_en` = 1 and `div_rstb` = 1 together at one reference edge, so the divider's
  first `last` comes about one reference period after the release.

**Size of the pump-code datapath.** Yosys's generic synthesis of rotrak_ctrl (`yosys -p
"read_slang rtl/*.sv --top rotrak_ctrl; synth -top rotrak_ctrl; stat; ltp -noff"`, 2026-12-20):
9361 cells (364 flip-flops) and a longest path of 112 levels with the single-cycle CALC of
before (its products d^2, the curvature term, (M0 + rtrim)^2 Q and the SAR's 64-bit
(2k - 1)^2 product, one cycle each); 3110 cells and 57 levels with the serial
datapath (rotrak_pump synthesised on its own: 1992 cells). A first serial form that kept the
comparison with (2k - 1)^2 Q, updating it by shifts and adds (37-bit sums), gave 3560 cells and
72 levels with CALC at 19 cycles; the division by Q narrows the SAR to 16 bits for 14 cycles
more.

**Size now.** Not kept on this page: the logic's present size (cells, flip-flops, area,
utilisation after placement and routing) stands in the datasheet ("Logic after the flow"),
which tools/datasheet.py writes from the flow's report of the run it names.

## Lock detector

- `ld_up`, `ld_dn` and `ld_cmp` (the comparison sign: lock_sense changes its level once in every
  injection whose comparison was made) are each captured on the falling edge of `clk_ref`, then
  pass a two-flop synchroniser on its rising edge; a cycle is good when both flags are 0 and the
  synchronised `ld_cmp` differs from its value in the cycle before. Any other cycle is bad: a
  cycle without a comparison never counts as a good one.
- Why the falling edge: lock_sense changes its flags 71 to 183 ps and `ld_cmp` 155 to 336 ps
  after the reference's rising edge at refbuf's refc (its block bench at the four corners and both
  loads, 2026-12-22: docs/failures/lock-sense-sample-before-precharge.md, "On main"), and `clk_ref` at the logic's flops is that edge plus the clock tree, so a rising-edge
  sample can land on the change. With jitter one sample then comes just before a change and the
  next just after the next change: two samples read the same `ld_cmp` and the cycle counts as bad
  (the issue's bench with the change at the clock edge +-5 ps: never locked, 1595 of 3111 cycles
  bad). The falling edge lies half a period (2 ns) from the change. The flags are levels, wrong
  in a late or early sample only in a cycle where they change, but there a lone bad cycle can be
  lost or counted twice, and they would be paired with another comparison than `ld_cmp`'s; so they
  take the same capture. The capture adds no cycle: the synchroniser's first flop still takes the
  value at the first rising edge after the change (logic bench, lock flags as before the change).
  The capture edge is a timing the flow must hold ("Timing the flow must hold").
- In RUN the first 4 cycles after release are ignored [BLANK_CYC] (stale flags in the
  synchronisers); then 32 consecutive good cycles [LOCK_RUN] set `locked`.
  Why 32: 128 ns in tolerance is about 8 time constants of the 10 MHz loop (16 ns), so a loop
  still acquiring cannot pass through the +-10 ps window that long by chance; and the logic's part
  of a mode change (46 cycles, 184 ns: "Start-up timing") leaves about 416 ns of the 600 ns limit
  for the loop's acquisition. 64 would take 256 ns of it (312 ns in all).
- In lock, a leaky count adds 4 for each bad cycle and takes 1 for each good one (not below 0);
  at 16 [LOSS_LEVEL] `locked` falls and STATUS.lol is set. So 4 bad cycles in a row, or a bad share
  above one in five for long, is a loss; a lone bad cycle is not. A reference phase step should
  give one bad cycle only: the injected edge follows the reference at once, so only the cycle of
  the step compares a moved reference edge with the ring's own edge (reasoning, not simulated).
- After a loss the loop keeps running with its codes and the detector counts good cycles again:
  32 in a row relock (`locked` rises again, lol stays set until cleared). With `no_recal` = 0 and
  no relock in 512 cycles the sequencer recalibrates once.
- A loop whose comparisons stop (no select window: divider stalled, injection off; a lock sense
  that no longer clocks, its flags left at 0) gives no change of `ld_cmp`, so every cycle is bad:
  lock is dropped within the loss-of-lock time (4 bad cycles, about 7 cycles with the
  synchronisers) and not claimed while the comparisons stay stopped (logic bench, scenarios
  stopped_comparisons_divider_stalled, _injection_off, _flags_stuck_0). What it cannot see: a
  sense that goes on clocking with flags stuck at 0 (ld_cmp still changing).

## Bad input and the logic's answer

| input | answer |
|---|---|
| write to 0xA-0xF | refused (nothing changes), STATUS.bus_err set |
| write to SEQ, KDLO, KDHI (read-only) | refused, bus_err set |
| write to RTRIM, BANDx, ICPx with `override` = 0 | refused, bus_err set |
| write to RTRIM, BANDx, ICPx while busy | refused, bus_err set (a calibration owns the codes) |
| out-of-range code: RTRIM or BANDx > 31, ICPx = 0 or > 63 | refused (the register keeps its value), bus_err set |
| CTRL write with `start` = 1 while busy | the whole write is refused (no field changes; the calibration goes on), bus_err set |
| CTRL write with `start` = 1 and `enable` = 0 | written as given (the sequencer stops); start has no effect; bus_err set |
| reserved bits written 1 | ignored |
| `mode` written while busy | accepted; acted on when the sequencer reaches RUN or FAIL |
| `enable` = 0 during a calibration | stop at once (IDLE, all controls off); stored codes and valid bits unchanged (codes are stored only at the end of their step) |
| `rst_n` = 0 at any time (during calibration too) | asynchronous: every register, stored code and valid bit to its reset value, every control output to 0, `band`/`icp`/`rtrim` to 16/20/16 (`pready` 1); a new cold start is needed |
| STATUS write | only lol and bus_err (write 1 to clear); other bits ignored, no error |
| access phase held longer than one cycle (`psel & penable` for 2 cycles; not APB) | each such cycle with `pwrite` is a write (`pready` is always 1) |

## Start-up timing

Cold start: reset release, then the bus writes CTRL (`enable`, and `mode`; `start` may be set in
the same write). Cycles of the reference (4 ns at 250 MHz), counted from the write's edge (the
rising edge that closes the APB access phase); exact counts of the RTL unless marked:

| step | cycles | ns at 250 MHz | note |
|---|---|---|---|
| bus write before its edge (setup + access) | 2 | 8 | the driver's; more if it waits after reset |
| IDLE to BIAS | 1 | 4 | |
| BIAS | 16 | 64 | bias starts in 3.8 ns at ss (docs/failures, "bias: start-up slowed by the output hold capacitors"); `fmid` settles the filter meanwhile |
| TRIM | 39 | 156 | 4 warm-up + 5 bits x 7 |
| BAND | 666 | 2664 | (8 + 80 + 13) + 4 x (4 + 80 + 13) + (4 + 160 + 13): five search counts and c_mid |
| KDLO, KDHI | 282 | 1128 | (8 + 160 + 13) + (8 + 80 + 13) |
| CALC | 33 | 132 | Q and d^2 (10 shift-add steps), clamp, floor(L / Q) (14 division steps), 6 SAR steps, store; m^2 = (60 + rtrim)^2, L and G ran in KDHI |
| PRESET | 6 | 24 | filter settles to mid in 10.2 ns at tt (docs/failures, "lpf: forcing only the integrating node settles slowly and leaks") |
| release (`inj_en`, `div_rstb` rise; `fmid` falls) | 1 | 4 | registered outputs: 1044 cycles after the write's edge |
| lock flag: synchroniser, blank, good run | 2 + 4 + 32 | 152 | at least 38 cycles after release, plus the loop's own acquisition (the falling-edge capture of the lock-sense inputs lies inside the synchroniser's first cycle) |
| logic total, write edge to lock flag | 1082 + acquisition | 4328 + acquisition | |
| left within 5 us (1250 cycles) for the bus write and the loop's acquisition | 168 | 672 | |

The logic bench (`SIGNOFF_DIR=/tmp/lb sh benches/logic/run.sh`, 2026-12-24 01:30 UTC; stand-in of
the core, benches/logic/README.md) measured the release 1044 cycles after the write in both
modes, and the lock flag 58 (N = 16) and 59 (N = 24) cycles after release, i.e. 4.423 us and
4.427 us after reset release (884 cycles and 3.771 / 3.759 us with c_lo and c_mid over 80
cycles). The stand-in's acquisition (14 to 15 cycles) is not the core's: the model's cold_start
row measures the real figure (README, "Results").

Mode change with stored codes, from the write's edge: 1 (to PRESET) + 6 (PRESET) + 1 (registered
release) = 8 cycles to release (32 ns), then at least 38 to the lock flag: 46 cycles (184 ns) plus
the loop's acquisition, against the 600 ns limit. The bench measured 240 ns (N = 16 to 24) and
260 ns (N = 24 to 16) with the stand-in.

## Notes for simulation and integration

- The `div` counter's flops are clocked by `div` and reset asynchronously by `rst_n`. In an event
  simulator (Icarus, d_cosim) `rst_n` must fall after t = 0: a reset that is low from t = 0 gives
  no edge, and with the ring off there is no `div` edge either, so those flops stay X and every
  count with them (docs/failures/logic-divcnt-reset-edge.md). Verilator (two-state) does not
  show this, but pulse the reset anyway.
- `prdata` is combinational from `paddr` and `psel`; all other outputs are flops.
- The RTL has no simulation-only constructs (no delays, no initial blocks); each file carries
  `timescale 1ns / 1ps` for d_cosim with Icarus.
- The band search and Kd counts are exact (every `div` rising edge in the 80-cycle window) while
  `div` runs at 50 MHz or more during the drain; with a slower `div` (a trial band far below the
  target) a count can come out a few edges short and the next one as many long. Such counts lie
  far below 80; near the target count `div` runs at about the reference frequency, so no decision
  that matters changes.

## Clock domains and crossings (for timing)

- `clk_ref`: the reference, 4 ns (250 MHz); every flop but four registers of `u_cnt`.
- `div`: clocks `u_cnt.en_d1`, `u_cnt.en_d2`, `u_cnt.bin[9:0]` and `u_cnt.gray[9:0]` only
  (rotrak_divcnt); up to about 1 GHz (ring at the top of its range / 16): time that domain at
  a 1 ns period.
- Crossings, each into a two-flop synchroniser (`rotrak_sync` or `en_d1`/`en_d2`):
  `u_seq.cnt_en` (clk_ref) to `u_cnt.en_d1` (div), one bit; `u_cnt.gray[9:0]` (div) to
  `u_cnt.u_sync.s1` (clk_ref), gray code: constrain its skew (max delay of one `div` period,
  datapath only) rather than cutting it, so that one edge changes one captured bit;
  `cal_q` (input) to `u_seq.u_calq`; `ld_up`, `ld_dn`, `ld_cmp` (inputs) to their falling-edge
  captures `u_lock.up_f`, `u_lock.dn_f`, `u_lock.cmp_f` (timed, see below), then `u_lock.u_up`,
  `u_lock.u_dn`, `u_lock.u_cmp`.
- `rst_n` is an asynchronous reset of every flop (both domains).
- The logic bench checks this structure on Yosys's synthesised netlist (`synth -flatten`; scenario
  synchronisers_in_netlist, benches/logic/syncs.py): each of `ld_up`, `ld_dn`, `ld_cmp` goes
  port, falling-edge flop, rising-edge flop, rising-edge flop, and `cal_q` port, flop, flop, with
  nothing else on the port or on the first flops' outputs; every flop whose data reach another
  clock's flop or an asynchronous input through logic is a first stage wired straight to its
  source with its output on the next flop only; `clk_ref` and `div` reach only clock pins and
  `rst_n` only asynchronous resets. In the bench's run of 2026-12-22 (`signoff sim
  signoff/rotrak.toml logic --corner tt --out build/lg-final`, 08:01 UTC) it found 441 flops (420 on `clk_ref`,
  21 on `div`) and the crossings div to clk_ref 10 bits (the gray count) and clk_ref to div 1 bit
  (the count enable), and nothing else.

## Timing the flow must hold

The record behind the flow's constraints, flow/rotrak_ctrl.sdc, which writes it in ps (the asap7
flow's unit; the table's SDC column gives the forms in ns as first recorded). Times are at rotrak_ctrl's pins, relative to
the rising edge of `clk_ref` at its port, at the 250 MHz reference (T = 4000 ps); the reference
edge that lock_sense compares on is taken as that same edge, so any skew between lock_sense's
reference and the logic's `clk_ref` port adds to the input window below and must be stated with
it.

| what | pins | captured by | edge | window (ps from clk_ref's rising edge) | SDC |
|---|---|---|---|---|---|
| lock-sense flags and sign | `ld_up`, `ld_dn`, `ld_cmp` (inputs) | `u_lock.up_f`, `u_lock.dn_f`, `u_lock.cmp_f` | falling | each input changes within 70 to 340 ps after a rising edge at refc (lock_sense: flags 71 to 183 ps, ld_cmp 155 to 336 ps) and holds to the next change, so it is stable from 340 to T + 70 = 4070 ps; the capture, T/2 = 2000 ps plus the clock tree's insertion delay at these flops (and the reference's duty-cycle error), must lie inside it with setup before and hold after: insertion delay within -1660 + t_setup to +2070 - t_hold ps | `set_input_delay -clock clk_ref -max 0.340` and `-min 0.070` on the three ports: timed paths, no false path; the clock's falling edge from the reference's measured duty cycle (`create_clock -waveform`) |
| capture to synchroniser | `u_lock.*_f` to `u_lock.u_*.s1` | rising-edge flops | falling to rising | half a period, T/2 = 2000 ps | timed as it is (no exception) |
| RC replica's decision | `cal_q` (input) | `u_seq.u_calq.s1` | rising | none: asynchronous for the logic (its time is the replica's, not one the flow holds) | `set_false_path -from [get_ports cal_q]`: the sequencer reads the synchronised value 7 cycles after each trim change (2 for the replica, 2 for the synchroniser, "Calibration steps"), so a late capture or a first stage that goes metastable costs nothing |
| div counter's gray value | `u_cnt.gray[9:0]` (div) | `u_cnt.u_sync.s1[9:0]` (clk_ref) | rising | none (asynchronous clocks) | `set_max_delay 1.0 -ignore_clock_latency` (OpenSTA's form of a datapath-only limit) from the gray flops to the first stages, not a false path: the bits' skew stays under one `div` period (1 ns at its fastest), so one `div` edge changes one captured bit; the count is read only after the counter has stopped (DRAIN) |
| count enable | `u_seq.cnt_en` (clk_ref) | `u_cnt.en_d1` (div) | rising | none | `set_false_path` from `u_seq.cnt_en` to `u_cnt.en_d1`: one level, held for the 80-cycle window, whose two-edge delay through `en_d1`/`en_d2` is the same at its rise and its fall ("Calibration steps", counting) |
| clocks | `clk_ref`, `div` | | | | `create_clock -period 4.0 [get_ports clk_ref]`, `create_clock -period 1.0 [get_ports div]`; no `set_clock_groups -asynchronous` between them, which would cut the gray value's max delay as well |

`rst_n`: asserted asynchronously everywhere; released against `clk_ref` as a bus input (the chip's
reset synchroniser drives it from the reference), and into the div domain through rotrak_divcnt's
own reset synchroniser (`u_cnt.rst_d1`, `u_cnt.rst_div_n`), whose two flops are the SDC's one
false path from `rst_n` (docs/failures/flow-div-reset-recovery.md). The bus inputs and the outputs
to the core and the chip take the budgets written in flow/rotrak_ctrl.sdc; the loads of the
outputs to the core and the cells driving the core's outputs come from the core's netlist at each
flow run (flow/core_loads.py).
