# Port changes against the blocks page

The blocks page allows blocks to gain ports where a design needs them, recorded here.

| block | change | why |
|---|---|---|
| `ring` | gains `fb` and `y` after `out` | `fb` is the mux's ring input, whose rising edge is the ring's own (natural) Nth edge: the PFD compares it with the reference; `y` is the mux output, on whose rising edge `sel_gate` opens its window (docs/architecture.md, "Ring and injection timing") |
| `sel_gate` | gains `out` after `sel`; its `clk` is the ring's `y` | `sel` is released once the reference edge has gone through the mux, i.e. when `ref` and `out` are both high, so the mux hands back to the ring without a glitch; the set edge is `y`'s rising edge, once the ring's falling edge has passed the mux and about a stage delay before the natural edge (set on `fb`'s falling edge, the mux was switched while that edge was still in it: docs/failures/sel-mid-edge-switch.md) |
| `cap_bank` | gains `vdd` before `vss` | each bit's switch is a transmission gate, whose PMOS needs the complement of the bit (made by inverters in the bank) and an n-well tie: with an NMOS alone the bank capacitors crept towards vdd below threshold and gave the ring a memory of its last phase error (docs/failures/cap-bank-nmos-memory.md) |

No port was renamed or removed.
