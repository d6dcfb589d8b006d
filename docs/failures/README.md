# Design failures and run records, by block

One note for each design failure met (what was seen, its cause and its fix), and the run
records moved out of the circuits' comments (the notes named `*-design-runs` and
`ring-band-plan-runs`: the runs behind each circuit's sizes and figures, and the reasons at
length that the circuits now give in a line or two). Each line names a note and gives its title;
a test (tests/test_failures_index.py) checks that every note is listed here once and that every
entry exists.

## ring

The three-stage ring and its band plan (circuits/ring.sp, starved_inv.sp).

- [ring-band-plan-runs.md](ring-band-plan-runs.md): ring: the band plan of the corners stage and the runs that measured it
- [ring-band-span.md](ring-band-span.md): ring: bands too narrow to cover both corner ends with small steps
- [ring-corner-bands.md](ring-corner-bands.md): ring: the bands did not hold 6.0 GHz at ss and 4.0 GHz at ff
- [ring-incomplete-swing.md](ring-incomplete-swing.md): ring: the mux input never reached the rail, so the ring remembered each phase error
- [ring-out-swing-ss.md](ring-out-swing-ss.md): Ring output swing at the fast end at ss: the output buffer stops crossing mid-supply
- [ring-rvt-starver.md](ring-rvt-starver.md): ring: rvt starving device alone stops the ring at the low end of the control range
- [ring-segment-headroom.md](ring-segment-headroom.md): ring: current-scaled band segments did not scale (tried, not adopted)
- [ring-wide-handback-spur.md](ring-wide-handback-spur.md): The band plan's wider ring made the hand-back disturbance three times larger: the spur fails
- [ring-window-closed.md](ring-window-closed.md): ring: with one stage starved on each edge, the select window closed

## cap_bank

The switched-capacitor bank (circuits/cap_bank.sp).

- [cap-bank-nmos-memory.md](cap-bank-nmos-memory.md): cap_bank: NMOS-only switches let the bank capacitors creep
- [cap-bank-rvt-switch-ss.md](cap-bank-rvt-switch-ss.md): cap_bank: rvt switches hide a large bank at SS
- [cap-bank-wire-bits.md](cap-bank-wire-bits.md): cap_bank: the small bits were mostly wire load

## inj_mux

The injection multiplexer (circuits/inj_mux.sp).

- [inj-mux-design-runs.md](inj-mux-design-runs.md): inj_mux: the hand-back's gate-line timing, and the first cut's path delays
- [ring-mux-path-skew.md](ring-mux-path-skew.md): ring: mux paths unequal when one gate line is driven by sel itself

## hand-back

The hand-back from the reference to the ring: the mux and the select gate together, and the hand-back bench (benches/handback.py).

- [handback-ring-held-at-power-up.md](handback-ring-held-at-power-up.md): hand-back: a block deck with injection on from power-up holds the ring until the second reference edge
- [handback-early-handover.md](handback-early-handover.md): hand-back: handing the mux back before fb falls removed only a third of the first period's excess
- [handback-early-release-alternation.md](handback-early-release-alternation.md): hand-back: handing the mux back before fb falls made the wide ring alternate from cycle to cycle
- [handback-fb-dummy-load.md](handback-fb-dummy-load.md): hand-back: a dummy load on fb during the injection did not shorten the first period
- [handback-first-period.md](handback-first-period.md): hand-back: the first output period after the injected edge is long (transmission-gate mux)
- [handback-out-keeper.md](handback-out-keeper.md): hand-back: an fb keeper and an out keeper cut the period-2 memory
- [handback-fb-keeper.md](handback-fb-keeper.md): hand-back: candidate fixes of the period-2 memory; an fb keeper cuts it to 0.23 at tt, 0.33 at ff and 0.28 at the fast condition (N = 16), the band slows 5 to 12 %
- [handback-period-two-memory.md](handback-period-two-memory.md): hand-back: the injected ring carries most of each cycle's phase error into the next with the opposite sign (the period-2 mode)
- [handback-mux-ref-coupling.md](handback-mux-ref-coupling.md): hand-back: the reference's falling edge coupled into y through the mux's data devices
- [handback-mux-static-phase.md](handback-mux-static-phase.md): hand-back: the clocked-inverter mux removed the pattern but moved the PFD's balance point
- [handback-level-safe-release.md](handback-level-safe-release.md): hand-back: the mux's own select line, released once ref and fb are high (a level-safe, early hand-back)
- [handback-sharp-release.md](handback-sharp-release.md): hand-back: a sharp, earlier release cut the first period from +11.0 to +2.5 ps; the slow ring is still missed
- [handback-tg-mux.md](handback-tg-mux.md): hand-back: clocked-inverter mux with its data devices at the rails shortened the first period
- [handback-slack-at-refc.md](handback-slack-at-refc.md): hand-back bench: the window's slack was read at the pin, not at the mux's own reference refc
- [handback-ff16-fine-steps.md](handback-ff16-fine-steps.md): hand-back bench at ff, N = 16, 0.15 fF: stopped on its fine-step premise

## sel_gate

The select gate (circuits/sel_gate.sp).

- [sel-gate-design-runs.md](sel-gate-design-runs.md): sel_gate: the set too slow for a slow ring, and the runs behind the fast set
- [sel-mid-edge-switch.md](sel-mid-edge-switch.md): sel switched the mux while the ring's edge was still in it: a static error of 91 ps
- [sel-xb-float.md](sel-xb-float.md): sel_gate: the fast set's xb floated low after y's fall in the early-reference cycle

## pfd

The phase-frequency detector (circuits/pfd.sp).

- [pfd-design-runs.md](pfd-design-runs.md): pfd: the runs behind its sizes and its reference delay
- [pfd-delay-after-keepers.md](pfd-delay-after-keepers.md): pfd: after the ring's keepers the reference delay put the injected edge 5 to 10 ps early: spur and lock failed
- [pfd-delay-mismatch.md](pfd-delay-mismatch.md): pfd: the reference delay's small devices, and its size doubled in the same ratio
- [pfd-runt-up-drive.md](pfd-runt-up-drive.md): The pump's UP switch was driven by a runt: a static phase error of 8 to 10 ps
- [pfd-zero-charge-point.md](pfd-zero-charge-point.md): The PFD and pump's zero-charge point left the injected edge 5 ps late: static phase and spur
- [pfd-replica-front-end.md](pfd-replica-front-end.md): pfd: a full-scale replica of the mux path on both inputs (the spur's attempt 3 at 0.30 fF)
- [pfd-wire-spur.md](pfd-wire-spur.md): The spur at ss and ss_cold, N = 24 fails with the doubled wire loads
- [pfd-dn-arming-race.md](pfd-dn-arming-race.md): pfd: the DN cell was armed at sel's rise while the fb front end's fi was still high
- [pfd-reset-pulse.md](pfd-reset-pulse.md): pfd: a shorter reset pulse from the raw cell nodes made the late output a runt

## cpump

The charge pump (circuits/cpump.sp).

- [cpump-dac-source-degeneration.md](cpump-dac-source-degeneration.md): cpump: DAC current low with the code switches in the sinks' sources
- [cpump-design-runs.md](cpump-design-runs.md): cpump: the block bench's figures at the corners
- [cpump-headroom-at-055.md](cpump-headroom-at-055.md): cpump: UP current falls near the top of the control range
- [cpump-matching.md](cpump-matching.md): cpump: the static phase's spread under mismatch came from the pump's current pairs
- [cpump-off-edge-charge.md](cpump-off-edge-charge.md): cpump: static offset from unequal off-edge charge of the UP and DN halves
- [cpump-steering-servo.md](cpump-steering-servo.md): cpump: switches out of the sources, UP and DN steered, DN servoed to UP on a dummy node

## lpf

The loop filter and its bench (circuits/lpf.sp, benches/filter.py).

- [filter-three-pole-fit-bias.md](filter-three-pole-fit-bias.md): filter: the three-pole fit's bias
- [lpf-bench-dc-point.md](lpf-bench-dc-point.md): lpf bench: the 1 GOhm DC path does not hold the mid control voltage
- [lpf-corners-rc.md](lpf-corners-rc.md): lpf: the pole error at ss and ff is the passive spread (fixed by the time-constant trim)
- [lpf-design-runs.md](lpf-design-runs.md): lpf: the runs behind the filter's figures
- [lpf-follower-zero.md](lpf-follower-zero.md): lpf: the follower's output resistance puts a zero pair in the fit band
- [lpf-force-settle.md](lpf-force-settle.md): lpf: forcing only the integrating node settles slowly and leaks
- [lpf-trim-r2-switch-ron.md](lpf-trim-r2-switch-ron.md): lpf trim: small switches in R2 move the filter's optimum code at ss

## bias

The bias (circuits/bias.sp).

- [bias-design-runs.md](bias-design-runs.md): bias: the block bench's figures at the corners
- [bias-output-cap-slew.md](bias-output-cap-slew.md): bias: start-up slowed by the output hold capacitors

## rc_cal

The RC replica of the filter's calibration (circuits/rc_cal.sp).

- [rc-cal-design-runs.md](rc-cal-design-runs.md): rc_cal: the runs behind the replica's sizes and its figures
- [rc-cal-head-leak.md](rc-cal-head-leak.md): rc_cal: the slvt head switch leaks at 105 C and the replica starts above vss
- [rc-cal-idle-metastable.md](rc-cal-idle-metastable.md): rc_cal off in the closed loop: its comparator decides between two equal inputs every cycle
- [rc-cal-latch-hysteresis.md](rc-cal-latch-hysteresis.md): rc_cal: a NAND latch on the StrongARM's outputs gives the comparator a hysteresis
- [rc-cal-deck-stop-digits.md](rc-cal-deck-stop-digits.md): rc_cal: the calibration deck stopped short of its own stop time at 251.25 MHz
- [rc-cal-xnode-memory.md](rc-cal-xnode-memory.md): rc_cal: the rising replica pumps the StrongARM's inner node (a 6 to 9 mV offset)
- [rc-cal-latch-power-up.md](rc-cal-latch-power-up.md): rc_cal: the output latch has no defined state at the operating point (tt, 0.665 V)
- [rc-cal-ideal-ref-decks.md](rc-cal-ideal-ref-decks.md): rc_cal: the supply-current deck and the block deck drove ref from an ideal source

## lock_sense

The lock-sense flags (circuits/lock_sense.sp).

- [lock-sense-bench-op-deck.md](lock-sense-bench-op-deck.md): lock_sense block bench: the slice's operating point asked for a trim code it does not have
- [lock-sense-design-runs.md](lock-sense-design-runs.md): lock_sense: the block bench's thresholds and the runs behind the second cut
- [lock-sense-dn-clock.md](lock-sense-dn-clock.md): lock_sense: the DN channel's clock was swallowed when fb came late
- [lock-sense-keeper.md](lock-sense-keeper.md): lock_sense: the first keeper held the flop's output against its own stage 3
- [lock-sense-loop-timestep.md](lock-sense-loop-timestep.md): The closed loop at ff, N = 16 stops at lock_sense's flag: "Timestep too small" at ld_up
- [lock-sense-trap-node-order.md](lock-sense-trap-node-order.md): The loop's step trap at ff, N = 16 is not at lock_sense: ngspice names the first node in its order
- [lock-sense-pfd-delay.md](lock-sense-pfd-delay.md): lock_sense: the PFD's reference delay moved both thresholds off the lock point
- [lock-sense-sel-release-margin.md](lock-sense-sel-release-margin.md): lock_sense: with the PFD's front end the UP channel's clock comes near sel's fall at ss, 0.30 fF
- [lock-sense-ss.md](lock-sense-ss.md): lock_sense at ss: thresholds three times tt's, and a DN flag set at dt = 0
- [lock-sense-real-edges.md](lock-sense-real-edges.md): lock_sense with real edges: the DN threshold sat 3.8 ps from the loop's lock point
- [lock-sense-taps.md](lock-sense-taps.md): lock_sense: the window's centre followed the PFD's tap skew, and its width moved with cscale
- [lock-sense-stopped-comparisons.md](lock-sense-stopped-comparisons.md): lock detection: a loop whose comparisons stop was counted into lock by flags left at 0
- [lock-sense-sample-before-precharge.md](lock-sense-sample-before-precharge.md): lock_sense: the sample came before sel's precharge only by timing; the two channels differed
- [lock-sense-mismatch-dies.md](lock-sense-mismatch-dies.md): lock_sense: three of 20 mismatch dies do not read good at their own zero-charge point

## divider

The divider (circuits/divider.sp).

- [divider-low-swing-ss.md](divider-low-swing-ss.md): The divider miscounts at N = 16 when the ring's out swings 0.04 to 0.42 V (ss, band 31, flo)
- [divider-ring-first-mark.md](divider-ring-first-mark.md): The divider ring bench's first-mark check expected one edge too many after the reset
- [divider-ring-timeout-ss-cold.md](divider-ring-timeout-ss-cold.md): The divider ring bench ran past its 14-minute limit at ss_cold, 0.15 fF
- [divider-slow-clock-leak.md](divider-slow-clock-leak.md): The divider miscounts with a slow clock at ss: the TSPC F cell's floating nodes leak (/12 at N = 16, 1.42 GHz)
- [divider-wire-fmax.md](divider-wire-fmax.md): The divider's highest clock with the doubled wire loads

## outbuf

The output buffer (circuits/outbuf.sp).

- [outbuf-ac-coupled.md](outbuf-ac-coupled.md): outbuf: a self-biased, AC-coupled first stage did not settle within the benches' runs
- [outbuf-design-runs.md](outbuf-design-runs.md): outbuf: the runs behind the skewed first stage

## loop bench

The closed transistor loop (benches/loop.py, benches/lib/coredeck.py).

- [ci-cost-after-repairs.md](ci-cost-after-repairs.md): CI: after the phase-B repairs every transistor bench costs 1.6 to 1.8 times as much a time point, and CI took 88 minutes
- [loop-ff16-not-in-lock.md](loop-ff16-not-in-lock.md): ff, N = 16: the closed loop is not in lock at the end of its lock part (PFD with the reference delay)
- [loop-fine-part.md](loop-fine-part.md): Loop bench: a fine-step part moved the figures instead of refining them
- [loop-free-run-span.md](loop-free-run-span.md): Loop bench: the band search's free runs too short for the slow bands at ss_cold
- [loop-late-lock-rerun.md](loop-late-lock-rerun.md): Loop bench: a loop in lock just after the spur record's start was run twice
- [loop-n16-scatter.md](loop-n16-scatter.md): Loop bench at N = 16: e_k jumped by 3 ps from cycle to cycle, because 5 ps is a whole part of the output period
- [loop-model-lock-ss24.md](loop-model-lock-ss24.md): loop bench at ss, N = 24: the behavioural model is not in lock before the step
- [loop-operating-point.md](loop-operating-point.md): loop bench: the whole core has no operating point that ngspice finds
- [loop-step-alternation.md](loop-step-alternation.md): The transistor loop's step response alternates from cycle to cycle: step_match fails at tt, N = 16
- [loop-trap-retry-step.md](loop-trap-retry-step.md): Loop bench: the closed run's trap retry at 3.33 ps made the loop at ff the CI's longest chain
- [loop-trap-retry-chain.md](loop-trap-retry-chain.md): Loop bench: the ff, N = 16 closed run fell into the step trap at its last retry (3.33 ps)
- [issue23-main-cut.md](issue23-main-cut.md): The issue "A pump that matches ...": its circuit and bench changes are not in main's cut
- [loop-step-options.md](loop-step-options.md): Loop bench: coarser steps and looser tolerances do not make the closed run cheap enough
- [loop-ff24-trap-ref-pin.md](loop-ff24-trap-ref-pin.md): Loop bench at ff, N = 24: the closed run fell into the step trap at its retry, at the ref pin
- [loop-ref-pin-lag.md](loop-ref-pin-lag.md): Loop bench: the reference pin behind the clock buffer's resistance failed the grid premise
- [loop-bench-cost.md](loop-bench-cost.md): Loop bench: 340 core-minutes of CI could not hold eight closed runs of fixed length
- [step-trap-cause.md](step-trap-cause.md): The kit's step trap is not set off by the ideal bit sources: it is the simulator's, and every bench now retries it once the same way

## osc bench

The oscillator bench (benches/osc.py).

- [osc-bench-cost.md](osc-bench-cost.md): osc bench: its cost, and two levels measured before the ring had settled
- [osc-fixed-mid.md](osc-fixed-mid.md): osc bench: a fixed "mid" of 0.40 V disagreed with the loop
- [osc-stand-in-loads.md](osc-stand-in-loads.md): osc bench: stand-in load capacitors made the bands 18 % slower than in the core
- [osc-step-cap-6ps.md](osc-step-cap-6ps.md): osc bench: coarser steps for the free runs, held back by the kit's step trap
- [osc-step-trap-ss.md](osc-step-trap-ss.md): osc bench at ss: a free run stopped by the kit's step trap at its stop time

## model

The behavioural loop model (benches/model.py, model/).

- [model-bench-checks-and-cost.md](model-bench-checks-and-cost.md): Model bench: checks that could not fail, and its cost
- [model-bench-cost.md](model-bench-cost.md): Model bench: its cost in CI (12 runs, about 100 core-minutes) and the savings made
- [model-design-runs.md](model-design-runs.md): model: the runs behind the loop model's settings and the bench's run times (moved out of the code)
- [model-bandwidth-corners.md](model-bandwidth-corners.md): Loop bandwidth off its limits at ff and ss_cold after the logic's trim
- [model-coarse-pace-in-lock.md](model-coarse-pace-in-lock.md): Loop model: the ring's T/20 pace while the lock flag is set loses the lock
- [model-ring-fit.md](model-ring-fit.md): Loop model: the ring's fitted frequency was 1 to 2 % off between the measured points
- [model-ring-segments-pump-code.md](model-ring-segments-pump-code.md): Model bench: shorter ring segments moved the logic's pump code at N = 16
- [model-select-gate.md](model-select-gate.md): Loop model: the select gate lost late sets and set on a falling clock
- [model-select-gate-order.md](model-select-gate-order.md): Loop model: the select gate model's release misses the transistor's in the other input orders
- [model-step-scatter.md](model-step-scatter.md): Loop model: numerical scatter of 0.5 ps on e_k, above the step-settle tolerance
- [model-pfd-timing-first-cuts.md](model-pfd-timing-first-cuts.md): Model PFD timing: four first cuts of its measurement and calibration that failed
- [model-pfd-raw-inputs.md](model-pfd-raw-inputs.md): Loop model: with the mux's measured path difference, a PFD on the raw ref and fb locked 12 ps off
- [model-lock-sense-window.md](model-lock-sense-window.md): Loop model: the lock sense's sample did not complete before sel fell, and ld_cmp stuck at mid-supply
- [model-step-check-memory.md](model-step-check-memory.md): Model bench: with the measured memory, the step check against a memory-free linear loop missed 10 %
- [model-mux-on-selm.md](model-mux-on-selm.md): Loop model: the model mux on selm handed the injection back in the middle of its edge
- [model-pfd-op-and-bracket.md](model-pfd-op-and-bracket.md): model: the PFD's measurement stopped twice on the steering pump at ff
- [model-selgate-lag-stall.md](model-selgate-lag-stall.md): model: the select gate's output lag stalled the cold start at ff, N = 24

## behavioural loop (retired)

The first behavioural loop (benches/behav, retired: the model covers it).

- [behav-divider-reset-phase.md](behav-divider-reset-phase.md): behavioural divider: the injection window after reset
- [behav-pfd-edge-before-sel.md](behav-pfd-edge-before-sel.md): behavioural PFD: an edge before sel is lost
- [behav-pfd-swap-n16.md](behav-pfd-swap-n16.md): Behavioural loop: with the transistor PFD swapped in it does not lock at N = 16 (cause not found)
- [behav-ring-step-quantization.md](behav-ring-step-quantization.md): behavioural ring: edge timing quantized by the time step
- [behav-ring-triangular-swing.md](behav-ring-triangular-swing.md): behavioural ring: triangular swings
- [behav-xspice-breakpoint-stall.md](behav-xspice-breakpoint-stall.md): behavioural loop: the transient stalls at a reference breakpoint

## logic

The logic and its bench (rtl/, benches/logic/).

- [logic-bench-flag-latency.md](logic-bench-flag-latency.md): logic bench: a wait for the lock flag right after a mode change returned at once
- [logic-bench-three-bugs-survived.md](logic-bench-three-bugs-survived.md): logic bench: three of sixteen planted bugs survived
- [logic-bench-missing-case.md](logic-bench-missing-case.md): logic bench: a scenario that stopped running lowered a count and failed nothing
- [logic-bench-pump-constant-unpinned.md](logic-bench-pump-constant-unpinned.md): logic bench: a pump constant 9 % off passed every scenario
- [logic-commit-one-cycle-detour.md](logic-commit-one-cycle-detour.md): logic: code outputs took a one-cycle detour at each commit
- [logic-ctrl-recal-default.md](logic-ctrl-recal-default.md): logic: the automatic recalibration was lost by a plain CTRL write
- [logic-divcnt-reset-edge.md](logic-divcnt-reset-edge.md): logic: div counter X in simulation when the reset has no edge
- [logic-ld-cmp-sampled-at-its-change.md](logic-ld-cmp-sampled-at-its-change.md): logic: ld_cmp sampled on the clock edge where it changes
- [thermal-band-reach.md](thermal-band-reach.md): logic: codes calibrated at 0 C lose lock when the die heats to 105 C (ff, N = 24)
- [bandwidth-circuit-counts.md](bandwidth-circuit-counts.md): calibration: the bandwidth after trim on the circuit, off the model's and out of its window

## flow
- [flow-div-reset-recovery.md](flow-div-reset-recovery.md): flow: the div counter's reset release failed recovery against div
- [flow-klayout-drc-cost.md](flow-klayout-drc-cost.md): flow: the kit's KLayout rule deck is too slow for the CI

## noise

The noise budget (benches/lib/noise_budget.py, docs/noise.md).

- [noise-isf-floor.md](noise-isf-floor.md): Noise budget: the ISF run's floor and linearity looked poor
- [noise-ring-dc-point.md](noise-ring-dc-point.md): Noise budget: the ring's DC bias points are not found
- [noise-budget-trap-and-wire.md](noise-budget-trap-and-wire.md): Noise budget: its kicked ring run fell into the step trap with no retry, and at 0.30 fF it printed 222298 ps
- [noise-pfd-ideal-ref.md](noise-pfd-ideal-ref.md): Noise budget: the PFD on-time deck drove the PFD's reference input from an ideal source

## mismatch

The mismatch bench (benches/mismatch.py).

- [mismatch-bench-cost.md](mismatch-bench-cost.md): mismatch bench: 31 minutes a run, most of it in 0.3 ps steps that a step pacer forced
- [mismatch-only-ring-copies.md](mismatch-only-ring-copies.md): mismatch bench: --only with the ring's cells stopped before its first slice
- [mismatch-outd-replay.md](mismatch-outd-replay.md): mismatch bench: replaying out's own waveform as the fb stage's input collapsed the swing
- [mismatch-slice-stale-design.md](mismatch-slice-stale-design.md): mismatch bench: the slice was not the current design (fixed loads, old band, code and control)
- [mismatch-slice-window.md](mismatch-slice-window.md): mismatch bench: the first ring slice took too short a charge window and the wrong sel timing
- [mismatch-refbuf-and-spur.md](mismatch-refbuf-and-spur.md): mismatch bench: the slice took an ideal reference on every block, and gave no spur
- [mismatch-closing-out-tail.md](mismatch-closing-out-tail.md): mismatch bench: out's falling tail reached past the ring's closing
- [mismatch-lock-flags.md](mismatch-lock-flags.md): mismatch bench: no run read the lock-sense flags on a die with mismatch
- [mismatch-first-period-step-noise.md](mismatch-first-period-step-noise.md): mismatch bench: the first period's excess F moves with the step sequence by as much as its spread over the seeds
