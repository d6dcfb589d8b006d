# Port changes against the blocks page

The blocks page allows blocks to gain ports where a design needs them, recorded here.

| block | change | why |
|---|---|---|
| `ring` | gains `fb` and `y` after `out` | `fb` is the mux's ring input, whose rising edge is the ring's own (natural) Nth edge: the PFD compares it with the reference; `y` is the mux output, on whose rising edge `sel_gate` opens its window (docs/architecture.md, "Ring and injection timing") |
| `sel_gate` | gains `out` after `sel`; its `clk` is the ring's `y` | `sel` is released once the reference edge has gone through the mux, i.e. when `ref` and `out` are both high, so the mux hands back to the ring without a glitch; the set edge is `y`'s rising edge, once the ring's falling edge has passed the mux and about a stage delay before the natural edge (set on `fb`'s falling edge, the mux was switched while that edge was still in it: docs/failures/sel-mid-edge-switch.md) |
| `cap_bank` | gains `vdd` before `vss` | each bit's switch is a transmission gate, whose PMOS needs the complement of the bit (made by inverters in the bank) and an n-well tie: with an NMOS alone the bank capacitors crept towards vdd below threshold and gave the ring a memory of its last phase error (docs/failures/cap-bank-nmos-memory.md) |

| `lpf` | gains `r0 r1 r2 r3 r4` after `fhi` | the filter's time-constant trim (rtrim, LSB first; a larger code, larger R1 and R2): at the corners the pole pair moves with 1/(R C), 20.7 % at ss and 30.3 % at ff untrimmed (circuits/lpf.sp, "Time-constant trim") |
| `rc_cal` | new block: `vdd vss vbn en ref r0 r1 r2 r3 r4 q` | the RC replica that the chip's calibration times against half a reference period; the sequencer's SAR turns `q` into rtrim (circuits/rc_cal.sp) |
| `lock_sense` | new block: `vdd vss ref fb sel up dn ld_up ld_dn ld_cmp` | the lock detector must observe the phase: each of the PFD's UP and DN, latched on its own rising edge, samples a fixed gate delay later whether the other has risen, which gives the logic one flag each when the error is beyond about 10 ps (circuits/lock_sense.sp; ref and fb stay in the port list and are not used). `ld_cmp`, after `ld_dn`: the comparison sign, which changes level once in every injection window in which the comparison was made (a toggle on the UP channel's sampling clock) and holds otherwise; the flags alone hold their last state when comparisons stop (no sel: divider stalled, injection off), so the logic counted flags left at 0 as good cycles into lock. The logic counts a cycle as good only when both flags are 0 and `ld_cmp` changed (docs/failures/lock-sense-stopped-comparisons.md) |
| `rotrak_core` | gains `r0 r1 r2 r3 r4 cal_en cal_q ld_up ld_dn ld_cmp` after `rstb` | the trim bits to `lpf` and `rc_cal`, the replica's enable and decision, and the lock-sense flags and comparison sign, all to and from the logic |
| `rotrak_ctrl` | gains `cal_q`, `ld_up`, `ld_dn`, `ld_cmp` inputs and `rtrim[4:0]`, `cal_en`, `div_rstb` outputs | the filter-trim calibration, the lock detector's inputs and the divider's reset (docs/registers.md) |

No port was renamed or removed.
