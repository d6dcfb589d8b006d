# behavioural PFD: an edge before sel is lost

**Seen** (2026-12-19, loop with outbuf, bias and lpf as transistors, the rest behavioural, both modes):
not locked. N = 24 (band 3, preset +0.29 %): after about 30 reference cycles e_k sat at -19 ps (the
limit is 10 ps) to the end of the run, with vctrl flat at 0.3987 V; N = 16 (band 26, +0.27 %) the
same kind of run ended with |e_k| up to 18 ps. A rerun of the N = 24 deck to 60 ns with the PFD's
outputs saved: no `sel` pulse from the reset's release at 10 ns to 30 ns, then `sel` rising 1 to
10 ps after each reference edge, and no UP or DN pulse at all after 10 ns, though the ring's own
`fb` edge came about 20 ps before the reference's.

**Cause.** Two things together. (1) The first injection windows after the reset's release fell in
the reference's high half (where the select gate's reset, ref AND out, clears `sel`), and the
window then drifted to just after the reference's rising edge; there `sel` is set with `ref`
already high and the mux injects at the rising edge of `sel` itself. The window's place after the
release depends on where the release falls in the ring's cycle and on the ring's frequency while
the filter is still forced, which the transistor filter changes a little; it is not a fault of
that filter (its `iin`, left floating after the release, moved by 11 uV in 160 ns: 34 pA).
(2) The behavioural PFD then gave no pulse at all: its flip-flops are clocked by ref AND sel and
fb AND sel (2 ps gates) but held reset until 4 ps after `sel` rises (inverter and OR gate), so an
input that was high before `sel` clocked its flip-flop while it was still reset, and the edge was
lost. The architecture page asks for the opposite ("a reference edge before sel gives UP from the
rising edge of sel"), which is what pulls the window back before the reference edge. With no
pulse the loop had no error signal and stayed where it was.

**Fix.** The PFD's clock gates take 6 ps, so the reset is released before the clock edge that an
early input makes at the rising edge of `sel`. Both inputs get the same delay, so no offset is
added. The runs before this fix (all blocks behavioural; outbuf; outbuf and bias) had `sel`
rising about 60 ps before the reference edge and are not affected by it, but they were made with
the 2 ps gates.
