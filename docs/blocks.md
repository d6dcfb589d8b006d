# Port changes against the blocks page

The blocks page allows blocks to gain ports where a design needs them, recorded here.

| block | change | why |
|---|---|---|
| `ring` | gains `fb` and `y` after `out` | `fb` is the mux's ring input, whose rising edge is the ring's own (natural) Nth edge: the PFD compares it with the reference; `y` is the mux output, on whose rising edge `sel_gate` opens its window (docs/architecture.md, "Ring and injection timing") |
| `sel_gate` | gains `out` after `sel`; its `clk` is the ring's `y` | `sel` is released once the reference edge has gone through the mux, i.e. when `ref` and `out` are both high, so the mux hands back to the ring without a glitch; the set edge is `y`'s rising edge, once the ring's falling edge has passed the mux and about a stage delay before the natural edge (set on `fb`'s falling edge, the mux was switched while that edge was still in it: docs/failures/sel-mid-edge-switch.md) |
| `sel_gate` | gains `fb` and `selm` after `out` | `selm` is the mux's own select line (the ring's `sel` port takes it), apart from `sel`, which the PFD and lock_sense keep: `selm` falls once `ref` and `fb` are both high, so that the mux hands back while both its inputs are high and the first period after the injected edge no longer waits for a release timed by `out` through `sel`'s load (docs/failures/handback-level-safe-release.md); `sel` stays as it was (released on `ref` and `out`), since the lock sense samples up to about 70 ps after the reference edge |
| `cap_bank` | gains `vdd` before `vss` | each bit's switch is a transmission gate, whose PMOS needs the complement of the bit (made by inverters in the bank) and an n-well tie: with an NMOS alone the bank capacitors crept towards vdd below threshold and gave the ring a memory of its last phase error (docs/failures/cap-bank-nmos-memory.md) |

| `lpf` | gains `r0 r1 r2 r3 r4` after `fhi` | the filter's time-constant trim (rtrim, LSB first; a larger code, larger R1 and R2): at the corners the pole pair moves with 1/(R C), 20.7 % at ss and 30.3 % at ff untrimmed (circuits/lpf.sp, "Time-constant trim") |
| `rc_cal` | new block: `vdd vss vbn en ref r0 r1 r2 r3 r4 q` | the RC replica that the chip's calibration times against half a reference period; the sequencer's SAR turns `q` into rtrim (circuits/rc_cal.sp) |
| `lock_sense` | new block: `vdd vss ref fb sel up dn ld_up ld_dn ld_cmp` | the lock detector must observe the phase: each of the PFD's UP and DN, latched on its own rising edge, samples a fixed gate delay later whether the other has risen, which gives the logic one flag each when the error is beyond about 10 ps (circuits/lock_sense.sp; ref and fb stay in the port list and are not used). `ld_cmp`, after `ld_dn`: the comparison sign, which changes level once in every injection window in which the comparison was made (a toggle on the UP channel's sampling clock) and holds otherwise; the flags alone hold their last state when comparisons stop (no sel: divider stalled, injection off), so the logic counted flags left at 0 as good cycles into lock. The logic counts a cycle as good only when both flags are 0 and `ld_cmp` changed (docs/failures/lock-sense-stopped-comparisons.md) |
| `rotrak_core` | gains `r0 r1 r2 r3 r4 cal_en cal_q ld_up ld_dn ld_cmp` after `rstb` | the trim bits to `lpf` and `rc_cal`, the replica's enable and decision, and the lock-sense flags and comparison sign, all to and from the logic |
| `refbuf` | new block: `vdd vss ref refc refs` | the core's own reference input (specification, section 2: the reference is driven onto `ref` through a real source impedance, and the `ref` net carries its wire load): an input inverter and two matched output inverters, `refc` to the PFD and the mux (one edge for both), `refs` to the select gate, `rc_cal` and `lock_sense`, so that rc_cal's gates do not load the PFD's edge (circuits/refbuf.sp) |
| `rotrak_core` | (no port of its own for this) `ref` now enters through `refbuf`, and every port net carries `{cwire}` | before, `ref` fanned out to the mux, the PFD, the select gate, rc_cal and lock_sense straight from the pin, and the port nets carried no wire load |
| `rotrak_ctrl` | gains `cal_q`, `ld_up`, `ld_dn`, `ld_cmp` inputs and `rtrim[4:0]`, `cal_en`, `div_rstb` outputs | the filter-trim calibration, the lock detector's inputs and the divider's reset (docs/registers.md) |

No port was renamed or removed.
