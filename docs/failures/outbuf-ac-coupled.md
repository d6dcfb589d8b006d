# outbuf: a self-biased, AC-coupled first stage did not settle within the benches' runs

**What was tried.** For the ring's incomplete `out` swing (docs/failures/ring-out-swing-ss.md),
a first stage that finds the middle of the swing by itself: `out` coupled through an ideal
2 fF capacitor (2f*{cscale}) into a balanced 1 + 1-fin rvt inverter whose input is biased from its
own output through an ideal 5 Mohm resistor (5meg*{rscale}); the rest of the chain as the first
cut (3 / 9 / 27 fins rvt). The resistor carries no mean current, so the input's mean settles
where the inverter's output has the same mean: the threshold sits near `out`'s mean, and the
loop pulls the duty cycle toward 50 %. The time constant (about 5 Mohm x 2.2 fF = 11 ns) has to
be long against the slowest band's period (about 0.8 ns at ss_cold band 31, flo), or the
input droops within a period.

**Figures** (design runs of the ring with its core loads and this buffer into 20 fF, the circuit
of benches/blocks/outbuf_ring.sp, 3 ns from the supply ramp, measured from 1 ns, 2026-12-19):
clk_out reached 0.62 to 0.71 V, but its duty cycle was 16.2 % (ss band 0, vctrl 0.289 V), 22.7 %
(ss band 0, 0.472 V), 29.6 / 33.1 % (ss band 31, flo / fhi), 21.5 / 27.6 % (tt band 0, flo /
fhi), 32.7 / 36.6 % (tt band 31), and clk_out's rising edges came 0.2 to 1.3 % more often than
`out`'s over the window (5.656 against 5.626 GHz at ss band 0, flo): its bias was still moving,
so each edge came a little earlier than the last. A skewed static first stage (a 1-fin rvt PMOS
against a 2-fin slvt NMOS, a first form of the one kept) gave 36.7 to 50.2 % at the same points
(same runs).

**Cause.** The bias that sets the threshold settles with the 11 ns time constant (the duty-cycle
feedback shortens it by a factor that was not measured), from 0 V at the supply ramp; the benches measure within that time (the
loop bench's free runs from 12 ns, the ring slices of the mismatch bench within 9.6 ns). A
shorter time constant makes the input droop at the slow bands. Not run, but from the same
cause: where `out` stops (the mismatch bench's ring slices hold it high for about 3.5 ns
between bursts of two ring periods) the bias drifts toward the threshold while the input is
still, so the next edges start from a bias that depends on the pause.

**Fix.** Not kept: the buffer's first stage is a static skewed inverter whose threshold sits at
the middle of `out`'s real swing (circuits/outbuf.sp, header).
