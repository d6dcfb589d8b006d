# rotrak architecture: the contract between blocks

This page fixes what each block of rotrak does, its ports, its timing and its sizes' targets, so that
each block can be designed and checked on its own bench and then dropped into the loop. The figures
of the specification are defined in the specification, section "Rows and figures"; the ports are
those of the blocks page, with the changes listed in `docs/blocks.md`.

## Conventions

- Supply `vdd` (the parameter `{vdd}`: 0.70 V at tt), ground `vss`. Digital controls swing rail to rail.
- Devices: ASAP7 BSIM-CMG, `nmos_rvt`/`pmos_rvt` (also `_lvt`, `_slvt`), instance names start with
  `N`, `l=20n` unless a longer channel is argued for, width by `nfin`.
- Every resistor is written `R*{rscale}`, every capacitor `C*{cscale}` (ideal elements: the kit has
  none), and every local net of a subcircuit carries `C... net vss {cwire}` (the wire load).
- One block a file, `circuits/NAME.sp`, holding `.subckt NAME ...`; comments give the topology and
  the reason for each size.
- ngspice: `set num_threads=1`, trap, a max step of 2 ps or less on ASAP7.

## Ring and injection timing

The ring has three inverting stages: the injection multiplexer (a transmission-gate 2:1 mux followed
by an inverter, so that the stage inverts) and two current-starved inverters (`starved_inv`),
starved on their rising edges through a PMOS mirrored from `vctrl`, so that the edge that an
injection starts is an unstarved one (docs/failures/ring-incomplete-swing.md).

    y  = NOT( sel ? ref : fb )        inj_mux (ref here is refbuf's refc, below)
    out = NOT y  (starved_inv)        the ring's output: its rising edge is the injected edge
    fb  = NOT out (starved_inv)       the mux's ring input: its rising edge is the Nth (natural) edge

Within one ring period T = 6 d (d: a mean stage delay), taking an `out` rising edge at 0:
`fb` falls at 1 d, `y` rises at 2 d, `out` falls at 3 d, `fb` rises at 4 d, `y` falls at 5 d,
`out` rises at 6 d. The starved edges are slow, so these are the mid-supply crossings of edges that
take tens of ps. The mux may be switched to
`ref` (low) only while `fb` is settled low and `y` settled high, i.e. after the `fb` falling edge
has gone through the mux (after about 2 d) and before the natural `fb` rising edge (4 d); switched
while that falling edge is still passing through it, the mux snaps its node to the reference's stiff
low level and the edge leaves early (docs/failures/sel-mid-edge-switch.md).

Injection sequence, cycles counted by `out` rising edges R_k, injected edge R_N:

1. The divider counts falling edges of `out`. `last` rises just after the falling edge of `out` in
   cycle N-2 and falls just after the one in cycle N-1.
2. `sel_gate` raises `sel` on the rising edge of `y` (the mux output) in cycle N-1, while
   `last` = 1 and `inj_en` = 1: its input inverter makes `ck` = NOT `y`, and the set path conducts
   from the falling edge of `ck`. `sel` then reaches the mux once that edge has passed the mux and before the
   natural edge. A ring that is fast
   by any amount finds the window open and waits for the reference (the mux holds `y` high while
   `ref` is low); a ring that is slow by more than the rest of that margin, accumulated over the N
   cycles, sees the reference edge before `sel`. Then the mux switches at `sel` to a reference that
   is already high, so the injected edge follows `sel` (the ring's own timing) and the ring is not
   pulled into phase; the PFD's UP then starts at `sel` (step 5), of the right sign, and in the
   run below the control climbed slowly (0.40 to about 0.44 V in 100 ns) until the window caught
   the reference again, with a large phase step then. Measured with benches/acq.py (`.venv/bin/python
   benches/acq.py --ndiv N --band B --code 17`, 250 ns after release, and `--after-ns 420` for
   N = 24 band 9; whole transistor loop, tt, 2 ps max step, 2026-12-19), presets off the chosen
   one (band 21 at N = 16, band 8 at N = 24): N = 16 band 22
   (-1.31 % at mid in the loop bench's free run): no early reference edge, in lock 42.2 ns after
   release; band 23 (one more code slower): 6 early edges (the last 22 ns after release), in lock
   from 90.2 ns to the end of a 250 ns run (a 156 ns window, short of the criterion's 200 ns: not
   locked by the criterion in that run; no longer run was made); band 20 (faster): in lock
   46.2 ns; N = 24 band 9 (-4.67 %): 22 early edges, the last 102 ns after release, then a phase
   excursion beyond -50 ps, in lock from 186.1 ns (420 ns run); band 7 (faster): in lock 42.1 ns.
   So the slow side's edge lies between a ring 1.3 % slow (about 50 ps of lag over the N - 1 free
   periods; no early edge) and one about 4.2 % slow (band 23 at N = 16, from the osc bench's
   3.0 % step between bands 22 and 23; about 160 ps) or 4.7 % slow (band 9 at N = 24, about
   180 ps), where the first injections miss; a ring that starts beyond it still acquires here,
   slowly. The band presets should keep the first cycles inside it: the band search
   picks the slowest band whose count at mid control is at least 85, i.e. at least 6.25 % fast
   (rtl/rotrak_seq.sv, KEEP_CNT; benches/lib/coredeck.py; "Band choice over temperature", below),
   so at the calibration's temperature the ring starts between 6.25 % and one band step fast, on
   the side where it waits for the reference.
3. The ring's natural `fb` rising edge and the reference's rising edge both reach the PFD, gated by
   `sel`, each through a copy of the mux path that its edge stands for (below: "Static phase"); the mux passes
   `ref`, so `out` rises 2 d after the reference edge. The reference that the PFD and the mux see is
   one net, refc, the comparison branch of the core's input buffer refbuf (two inverters from the
   pin); the select gate, rc_cal and lock_sense take the matched side branch refs, so that their
   loads stay off the PFD's edge (circuits/refbuf.sp). Every time below is from refc's edge; the
   static phase is taken from the pin.
4. `sel_gate` releases the mux's own select line `selm` once `ref` and `fb` are both high (in lock
   `fb` is high at the rail before the reference edge, so a few gates after it), while both of the
   mux's inputs are high: the mux hands back without a glitch, and the ring's next edge (`fb`'s
   fall after the injected `out` rise) goes through the mux as in a free cycle. A ring so slow
   that `fb` has not risen by then leaves `selm` to fall with `sel`. `sel` (the PFD's and the lock
   sense's window) is released when `ref` and `out` are both high (about 2 d after the reference
   edge plus the gate's own delay).
5. The PFD is held reset while `sel` is low. Reference first gives UP (the ring is slow, vctrl rises,
   the ring speeds up), `fb` first gives DN. A `fb` edge that comes before `sel` gives DN from the
   rising edge of `sel`, a reference edge before `sel` UP from it: the sign stays right.

`inj_en` = 0 holds `sel` low: the ring free-runs (band search and Kd counting).

## Static phase

The loop settles where the PFD and pump give zero net charge over a reference period; the static
phase error e (the specification's e_k: the mean of the N - 1 periods without the injected edge
minus the injected period) is then z + d_ring - d_ref, with z the fb-minus-ref time of zero charge
and d_ref, d_ring the mux's paths from `ref` and from `fb` to `out` (the mismatch bench's slice,
benches/mismatch.py, docstring). The slow, starved `fb` edge delays both the mux's ring path and
the PFD's DN cell, by amounts that nearly cancel; with the reference straight into the UP cell the
rest was e = -4.9 ps at tt (the injected edge late, its period long), 3.5 to 6.6 ps in the closed
loop over the corners (CI run of 2026-12-19). The first period after the injected edge carries the
hand-back's residue F (+3 to +5 ps in the loop); the spur is smallest at e = F, where the injected
period is as much short as the first one is long, and fails (-30 dBc) for e below about F - 5 ps
or above about F + 4.5 ps at N = 24 (F - 7 and F + 7 ps at N = 16; benches/blocks/spur_pattern.py).
Design value: e between +1 and +4 ps at tt, so that the spur has room on both sides and the
stretch row static_phase (|e| <= 4 ps) holds at tt. A reference delay in the PFD (ref through two slvt
inverters into the UP cell) shifted e by about 8 ps at tt and put the injected edge early to meet
the old ring's hand-back residue F (docs/failures/pfd-zero-charge-point.md). The ring's keepers
(circuits/ring.sp) took F to about +0.3 ps, the delay then left e at +5 to +10 ps and the spur
failed, so it is gone (docs/failures/pfd-delay-after-keepers.md): without it the loop settles at
static_phase 1.51 / 2.13 ps at tt / ss, N = 24 and 2.70 ps at ss, N = 16, spur -40.5 / -34.1 /
-37.3 dBc (loop bench, `signoff sim signoff/rotrak.toml loop --corner C --at ndiv=N` on commit 713ae40,
2026-12-20, 19:11 to 19:55 UTC; docs/failures/pfd-delay-after-keepers.md).
With the doubled wire loads z moved by more than d_ring - d_ref (the PFD's small nodes carry the
wire), and the spur failed at ss, N = 24 (docs/failures/pfd-wire-spur.md). So each PFD input now
passes a full-scale copy of its mux path (the always-on gate, the 8-fin inverter, y's gate load):
the cells compare the two edges as the mux passes them, d_ring - d_ref and its move with the wire
are common to both inputs, and e is left to the cells', output stages' and pump's own offset and
their wire loads (docs/failures/pfd-replica-front-end.md). With it and the select gate's selm
(F +0.2 to +0.3 ps), the closed loop settles at a static phase of 0.53 to 1.98 ps at 0.15 fF and
0.40 to 2.90 ps at 0.30 fF over the eight corner-modes, spur -37.7 to -60.3 and -38.4 to -48.0 dBc
(`.ci/run` and `make wire` on clean clones of 0457ba5, 2026-12-22 00:29 to 02:00 UTC; README,
"Results").

## Start margin at the corners

The select window's slow side (step 2 of "Ring and injection timing") is why the band presets
leave the ring fast at the preset, where it waits for the reference. The runs below were made with
the band search of before "Band choice over temperature" (the slowest band whose count at mid
control is at least 81, so the ring started between 1.25 % and one band step fast). The acquisition design check
(benches/acq.py, benches/design.toml `acq`: the whole transistor loop from the presets that the
sequencer would choose, filter forced to mid until the release at 20 ns, 250 ns after it, the loop
bench's coarse 3.3 ps step) was asked to show this at ss and ff. Runs of 2026-12-19 on branch ls,
two at a time at most. benches/design.toml as committed lists `lock_sense` neither in
`[library] cells` nor in the acq bench's `cell`, while circuits/rotrak_core.sp instantiates it since the lock-sense block was added,
so each run stopped at the band search's first free run ("unknown subckt ... lock_sense"; ss
N = 24, 18:23 UTC). The runs below used a scratch copy of that file with `lock_sense` added to
both lists and nothing else changed: `signoff sim build/ls-design.toml acq --corner C --at
ndiv=N --out build/ls-acq-CN` (build/ls-design.toml is not committed). The circuits were
those of main at commit "README: the CI run's wall time and slowest bench; the unfinished run on
the final commit", except in the runs marked (b), made with the second cut of lock_sense (commit
"lock_sense: each channel clocked by its own PFD edge, ...": zero-charge time of the PFD and pump
within 0.2 ps of the first cut's; no load on fb any more, so the free-running ring came out
0.1 % faster) and with benches/acq.py printing the presets before the closed loop (commit "acq:
print the presets before the closed-loop run; ..."; run folders build/ls-acq-ff16b and -ff24b).
"Start error" is the picked band's free-running frequency at mid control against the target.

| corner | N | picked band (next slower) | start error | pump code | result |
|---|---|---|---|---|---|
| ss | 16 | 7, 4.0034 GHz (8: 3.7835 GHz) | +0.085 % | 34 | locked = 1, in lock 14.19 ns after release; early_ref_cycles = 0 (no injection missed); max abs e_k over the last 20 cycles 4.622 ps; 19.0 min of closed-loop simulation |
| ss | 24 | 0, 6.4562 GHz (1: 5.9863 GHz) | +7.60 % | not measured | stopped before the closed loop: the free run of band 0 with the filter forced low (for the pump code) gave no output edge ("no rising crossing of 0.3325"): docs/failures/ring-out-swing-ss.md |
| ff | 16 (b) | 27, 4.0424 GHz (28: 3.9429 GHz) | +1.060 % | 36 | stopped in the closed loop 6.0 ns after release ("Timestep too small" at 26.0 ns, node cal_q): docs/failures/rc-cal-idle-metastable.md; the run before the acq.py change, same circuits, stopped there too |
| ff | 24 | 14, 6.0786 GHz (15: 5.8398 GHz) | +1.31 % | not printed | stopped in the closed loop 10.0 ns after release ("Timestep too small" at 30.0 ns, node cal_q): same cause |
| ff | 24 (b) | 14, 6.0832 GHz (15: 5.8440 GHz) | +1.387 % | 38 | stopped in the closed loop 6.0 ns after release ("Timestep too small" at 26.0 ns, node cal_q): same cause |

Both ff runs were made again after rc_cal's comparator was gated by its enable (commit "rc_cal:
the comparator's tail gated by en, ..."), on main at commit "Design checks list lock_sense (the
core instantiates it); ...", with the second cut of lock_sense and benches/design.toml as
committed there (`signoff sim benches/design.toml acq --corner ff --at ndiv=N --out
build/acq-ffN`, 2026-12-19, 20:17 to 20:45 UTC, the pump code by the two-count rule that the
logic had before the bandwidth change):

| corner | N | picked band | start error | pump code | result |
|---|---|---|---|---|---|
| ff | 16 | 27 | +1.06 % | 36 | locked = 1, in lock 42.16 ns after release; early_ref_cycles = 0; max abs e_k over the last 20 cycles 5.132 ps; 20.6 min of closed-loop simulation |
| ff | 24 | 14 | +1.387 % | 38 | locked = 1, in lock 42.12 ns after release; early_ref_cycles = 0; max abs e_k over the last 20 cycles 6.077 ps; 21.3 min |

So at ff both picks, 1.1 and 1.4 % fast, acquire with no early reference edge. Not run after the
changes that came later in this stop (the output buffer, the select gate's fast set, the
three-count pump code), and not at ss, N = 24 after the buffer change.

Before those reruns, the start margin was shown at ss N = 16 only: from a ring 0.085 % fast the loop acquired with no
early reference edge. At ss N = 24 the target lies just above band 1 (0.23 % slow), so the pick
is band 0, the fastest, 7.6 % fast: on the side of the window where the ring waits, but the run
did not get to the closed loop. At ff both picks start 1.1 to 1.4 % fast, on the waiting side,
and the runs stopped at rc_cal's comparator before any figure of the closed loop. None of the
stops lies in benches/acq.py. Not run: any offset start (ACQ_OFFSET), tt and ss_cold.

## Band choice over temperature

The codes are calibrated once and held while the die's temperature moves anywhere in 0 to
105 C (the register map recalibrates only after a loss of lock), so the band must leave the loop
room on both sides of its lock for the ring's drift over that range. The ring slows from 0 to
105 C at tt and ff (at ff, band 11: 6.317 GHz at fmid at 0 C, 5.947 GHz at 105 C) and its tuning
flattens above fmid (at ff, 0 C, band 11: 5.44 / 6.32 / 6.71 GHz at flo, fmid and the pump's
compliance top c_hi, 0.600 V). A band kept at a count of 81 at fmid puts the lock just below
fmid, where a band calibrated at 0 C has only its flattened top left for 105 C: at ff, N = 24,
band 12 (the pick when its count reads 81) tops at 5.94 GHz at 105 C, 1.0 % short of 6.0 GHz,
and the loop does not lock (docs/failures/thermal-band-reach.md).

The band search therefore keeps the slowest band whose count at mid control is at least 85
(rtl/rotrak_seq.sv, KEEP_CNT): the lock lies 6.25 % to one band step below fmid, in the steep
part of the curve between flo and fmid, and fmid's reach and the flattened top are left above it.
The lock stays above flo at the calibration's temperature (the Kd check: c_lo <= 160 over 160 cycles, c_hi >= 80), and
at the preset (fmid) the ring starts fast. The other side needs little: the reach below the lock
runs down to the pump's compliance bottom c_lo, 0.11 to 0.15 V, where every band is 19 % or more
below the target.

Margins of the rule over the band tables of the oscillator bench at 0 and 105 C
(tools/band_margins.py on `signoff sim signoff/rotrak.toml osc --corner C --at temp=T`, C tt, ss,
ff, T 0 and 105, 0.15 fF, 2026-12-24 00:33 to 00:45 UTC, on this design's circuits), the least over
the process and supply corners tt, ss and ff, both modes, calibration at either end and the loop
at either end, each count read one low, as it is and one high:

| rule | reach above the lock at the run temperature (to c_hi) | reach below it (to c_lo) | flo below the target at calibration | ring at the preset against the target |
|---|---|---|---|---|
| count of at least 81 at fmid (before) | -1.0 % (ff, N = 24, 0 to 105 C, band 12) | +27.1 % | +7.0 % | -5.4 % (slow) |
| count of at least 85 at fmid (now) | +3.8 % (ff, N = 24, 0 to 105 C, band 11) | +19.2 % (ss, N = 24, band 0) | +1.2 % (ss, N = 24, band 0) | -0.9 % (ff, N = 24, 0 to 105 C) |

A count of 84 leaves the same least reach above (band 11 at ff, N = 24 from 0 C), 86 leaves 8.4 %
but flo only 0.3 % below the target at ff, N = 16 (cal_fail when c_lo reads 81), and the fastest
band whose count at flo is at most 78 (a search at flo) leaves 8.4 % and 1.3 %
(tools/band_margins.py prints every rule it tries). The whole transistor loop with codes from one
end and the loop at the other is the thermal bench (benches/thermal.py, `make thermal`: design
rows temp_hold and temp_hold_freq): with this rule every band locks in all 12 cases (tt, ss, ff;
both modes; either end), at ff, N = 24 from 0 C bands 10 and 11 at 0.377 and 0.440 V at 105 C
(README, "Results"; docs/failures/thermal-band-reach.md).

## Blocks

| block | ports (SPICE order) | function and targets |
|---|---|---|
| `inj_mux` | `vdd vss a ref sel y` | y = NOT(sel ? ref : a); both paths' delays as equal as sizing allows |
| `starved_inv` | `vdd vss vctrl in out` | inverter starved on its rising edge by a PMOS mirrored from `vctrl` (higher vctrl, faster), with a floor current |
| `cap_bank` | `vdd vss node b0 b1 b2 b3 b4` | binary switched capacitors from `node` to `vss` through transmission gates; code 0 is fastest |
| `ring` | `vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb y` | the three stages, a bank on the stage nodes |
| `divider` | `vdd vss clk nsel rstb div last` | TSPC, counts falling edges of `clk`; nsel = 0: N = 16, 1: N = 24; `div` is a clock at f/N for the logic; `rstb` = 0 resets |
| `sel_gate` | `vdd vss last clk ref inj_en sel out fb selm` | `sel` and `selm` set on the rising edge of `clk` (= ring `y`, the mux output) while `last`; `sel` (PFD, lock_sense) reset while `ref` and `out` are high, `selm` (the mux) once `ref` and `fb` are high in the window, else with `sel` |
| `pfd` | `vdd vss ref fb sel up upb dn dnb` | UP on the rising edge of (ref AND sel), DN on that of (fb AND sel), each input through a copy of its mux path ("Static phase" above), both reset after a delay once both are high, and held reset while sel is low |
| `cpump` | `vdd vss vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 out` | UP sources, DN sinks code x 0.5 uA (code 1 to 63); both always on, each steered between `out` and a shared dummy node that a servo on DN's gate holds at `out`, so that DN = UP (circuits/cpump.sp) |
| `lpf` | `vdd vss vbn iin vctrl fmid flo fhi r0 r1 r2 r3 r4` | integrating C on `iin`, unity-gain Sallen-Key around a differential-pair follower to `vctrl`; fmid/flo/fhi force the control to its mid, low, high voltage; r0..r4 trim R1 and R2 (k = 0.76 + 0.02 code) |
| `rc_cal` | `vdd vss vbn en ref r0 r1 r2 r3 r4 q` | RC replica of the filter's time constants with the same trim; q = 1 when its time constant at this code is shorter than its target (half a reference period to vdd/2) |
| `lock_sense` | `vdd vss ref fb sel up dn ld_up ld_dn ld_cmp` | each channel latches its own PFD output's rising edge for the rest of the sel window and, a fixed gate delay later, samples whether the other's has come (the node it samples is not precharged until its own clock has passed, by construction); two identical channels: a flag when the phase error is beyond about 10 ps; `ld_cmp` changes level once in every window in which the UP channel sampled (a comparison made), and holds otherwise (ref and fb kept in the port list, not used) |
| `bias` | `vdd vss en vbn vbp` | beta multiplier with start-up; en = 0 turns it off |
| `outbuf` | `vdd vss in out` | inverter chain, non-inverting, driving 20 fF |
| `rotrak_core` | `vdd vss ref clk_out div b0 b1 b2 b3 b4 c0 c1 c2 c3 c4 c5 nsel inj_en bias_en fmid flo fhi rstb r0 r1 r2 r3 r4 cal_en cal_q ld_up ld_dn ld_cmp` | the analog top |

## Loop design values

- Loop gain alpha = Kp Kd N, with Kp = Icp / Tref (A per second of phase error), Kd the change of one
  ring period per volt of control (s/V), N the ratio. Design value **alpha = 2.0e-5 A/V**.
- As Kd N is close to S Tref, where S is the ring's relative period change per volt, alpha is close
  to Icp S: the pump code mostly corrects S between bands and corners. The ring aims at S of about
  1 /V at mid control, which puts the code near 40 (20 uA).
- Filter: F(s) = (4.2144 wc^3 / alpha) / (s (s^2 + 4.2677 wc s + 6.9529 wc^2)), wc = 2 pi 10 MHz.
- Control range: the follower is linear over at least 0.25 to 0.55 V at tt; fmid, flo and fhi force
  about 0.40, 0.30 and 0.50 V (ratios of vdd).

## The model's measured parameters

The behavioural loop model (benches/model.py; specification, section 6) takes every block
parameter from the transistor blocks at the corner, in the model bench's own run, and has no
default timing (benches/lib/model_deck.py refuses a deck without it). Filter, pump and ring
frequency: benches/lib/model_meas.py (filter_meas, pump_meas, ring_meas; the ring's bit fit
from bands 0, 1, 2, 4, 8, 16 and 31, and the bands around the logic's pick in each mode measured
on their own, fix_bands: the bit fit ran 0.5 to 3.5 % fast there, which moved the pick by a band
at tt and ss, N = 16). The model bench checks the model ring's Kd at its lock against the
transistor ring's at the same band and voltage (row model_kd, within 10 %). The blocks' timing:
each measured by a short deck of its own, then the Verilog-A block driven alone by the same
stimulus (ideal sources: the model is behavioural) and its parameters solved, a fixed number of
runs at most, until its figures equal the transistor's within a tolerance (the PFD's on-times and
skew 0.2 ps, its thresholds 0.3 ps, the select gate's delays 0.3 ps, the mux's path difference
0.3 ps, the memory 0.03, the forcing's settle time 3 %); a miss fails the bench. Where the
model's figures depend on its own step (the PFD's, at a coarser step than the solve's 0.25 ps:
benches/lib/model_pfd.py, docstring), the solve's step is named there. What is left out:
the select gate's release from an input order other than that of lock (docs/failures/
model-select-gate-order.md), the lock sense's thresholds from a flag at 1, and the mux's edge
with the ring's own fb slope in the PFD's deck (its fb is a refbuf copy, for matched edges).

<!-- model parameters: begin -->
<!-- generated by tools/model_table.py from the model runs of build/signoff/rotrak-w0.15/spec (model_params.json); do not edit by hand -->
Run: .ci/run on a clean clone of e348828, 2026-12-24 03:06 to 04:51 UTC (SIGNOFF PASS). Each cell: the transistor's figure at the corner -> the model's parameter solved to it (benches/lib/model_meas.py, timing_meas and forcing_params).

| parameter | figure | deck | stands for | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|---|---|
| gfi | g_iin | model_meas.forcing_meas: lpf forced by fmid, 1 uA into and out of iin (two operating points) | lpf.va: iin's conductance to the forced level | 0.1942 mS -> 0.1942 mS | 0.1596 mS -> 0.1596 mS | 0.1417 mS -> 0.1417 mS | 0.2481 mS -> 0.2481 mS |
| gfmp | t_settle | model_meas.forcing_meas: lpf forced flo, then fhi; vctrl's settle to 1 % | lpf.va: m's and p's conductance to the forced level (solved to the settle time) | 10.08 ns -> 0.01204 mS | 13.84 ns -> 0.008192 mS | 13.96 ns -> 0.00885 mS | 7.215 ns -> 0.01825 mS |
| trst | on_up | model_pfd.measure: PFD + lock_sense + pump load, ref and fb each through the clock buffer's resistance and refbuf, coincident edges | pfd.va: the reset's first-order delay (UP's on-time) | 17.55 ps -> 29.65 ps | 23.55 ps -> 40.81 ps | 22.86 ps -> 39.5 ps | 13.65 ps -> 22.56 ps |
| dck | on_dn | the same deck | pfd.va: the extra lag of one side's gated clock (on_up - on_dn) | 18.8 ps -> -1.188 ps | 25.04 ps -> -1.402 ps | 23.72 ps -> -0.797 ps | 14.89 ps -> -1.189 ps |
| tdo | rise_skew | the same deck | pfd.va: the lag of the dn output (dn's rise after up's) | 0.2638 ps -> 2.149 ps | 0.4146 ps -> 2.701 ps | 1.173 ps -> 2.876 ps | -0.01812 ps -> 1.738 ps |
| dlsu | thr_up | the same deck, leads swept to 0.25 ps | pfd.va: ld_up's sampling delay (its threshold) | 10.74 ps -> 36.7 ps | 13.34 ps -> 47.5 ps | 11.1 ps -> 44.5 ps | 9.453 ps -> 30.1 ps |
| dlsd | thr_dn | the same deck, lags swept to 0.25 ps | pfd.va: ld_dn's sampling delay (its threshold) | 7.504 ps -> 35.7 ps | 9.656 ps -> 46.5 ps | 7.891 ps -> 42.5 ps | 6.616 ps -> 29.7 ps |
| tset | t_set_sel | model_sel.measure: sel_gate with its core loads (PFD, lock_sense, inj_mux, rc_cal), ref through refbuf, y/out/fb with the ring's edges | selgate.va: sel's rise lag | 15.63 ps -> 16.74 ps | 20.06 ps -> 21.07 ps | 18.19 ps -> 19.49 ps | 13.2 ps -> 14.23 ps |
| tsetm | t_set_selm | the same deck | selgate.va: selm's rise lag | 14.56 ps -> 15.2 ps | 18.57 ps -> 18.92 ps | 17.16 ps -> 18 ps | 12.33 ps -> 12.97 ps |
| trel | t_rel_sel | the same deck (order of lock) | selgate.va: sel's fall lag after ref AND out | 12.26 ps -> 27.35 ps | 6.396 ps -> 27.31 ps | 15.09 ps -> 37.83 ps | 12.88 ps -> 24.08 ps |
| trelm | t_rel_selm | the same deck (order of lock) | selgate.va: selm's fall lag after ref AND fb | 18.2 ps -> 26.17 ps | 23.26 ps -> 33.67 ps | 21.27 ps -> 30.82 ps | 15.83 ps -> 22.66 ps |
| gref (N = 16) | d_mux | model_ring.measure: the ring with its core loads and the real select gate, free run and a 20 ps reference kick, injected every 4 periods, at the fit's lock point | osc.va: the first stage's current factor while injected (refc -> y against fb -> y) | -11.41 ps -> 1.495 | -12.62 ps -> 1.521 | -15.83 ps -> 1.721 | -9.192 ps -> 1.423 |
| gref (N = 24) | d_mux | model_ring.measure: the ring with its core loads and the real select gate, free run and a 20 ps reference kick, injected every 4 periods, at the fit's lock point | osc.va: the first stage's current factor while injected (refc -> y against fb -> y) | -8.919 ps -> 1.558 | -8.786 ps -> 1.455 | -11.45 ps -> 1.721 | -7.296 ps -> 1.453 |
| mem (N = 16) | m | the same kick run | osc.va: the injected edge's delay per period of the ring's wait (the memory) | 0.07632 -> 0.0765 | 0.05234 -> 0.05371 | 0.04515 -> 0.0473 | 0.1104 -> 0.1029 |
| mem (N = 24) | m | the same kick run | osc.va: the injected edge's delay per period of the ring's wait (the memory) | 0.04412 -> 0.04788 | 0.003114 -> 0.003753 | 0.01098 -> 0.009618 | 0.06313 -> 0.06566 |
<!-- model parameters: end -->
