# Port changes against the blocks page

The blocks page allows blocks to gain ports where a design needs them, recorded here.

| block | change | why |
|---|---|---|
| `ring` | gains `fb` after `out` | `fb` is the mux's ring input, whose rising edge is the ring's own (natural) Nth edge: the PFD compares it with the reference, and `sel_gate` opens its window on its falling edge (docs/architecture.md, "Ring and injection timing") |
| `sel_gate` | gains `out` after `sel`; its `clk` is the ring's `fb` | `sel` is released once the reference edge has gone through the mux, i.e. when `ref` and `out` are both high, so the mux hands back to the ring without a glitch; the set edge is `fb`'s falling edge, half a ring period before the natural edge |

No port was renamed or removed.
