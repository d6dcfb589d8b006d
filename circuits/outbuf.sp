* outbuf: output buffer from the ring's `out` node to the 20 fF load
*
* Ports: vdd vss in out
* Topology: four static inverters in a chain (even count: out = in), tapered by 3 per stage
*   after the first: (1 + 2) -> 3 -> 9 -> 27 fins. The first stage is a skewed inverter (a 1-fin
*   sram PMOS, the kit's highest threshold, against a 2-fin slvt NMOS, its lowest) whose
*   switching threshold sits at the middle of the swing that `out` really has; the three
*   stages after it are the first cut's (rvt, NMOS = PMOS fins), sized for a full-swing input.
*
* What `out` gives (docs/failures/ring-out-swing-ss.md): the ring's output stage is starved on
*   its rising edge and `out` is high only for three fast edges (fb falls, y rises, out falls)
*   against two starved ones and a fast one low, so the starved ramp is cut off long before it
*   reaches the supply. In the ring with its core loads (bands 0 to 31 over the range flo to fhi
*   of every corner and a little more) `out` never swings to the supply at any band or corner:
*   it peaks at 0.41 to 0.63 V and its bottom lies at 0.00 to 0.06 V (the falling edge of a heavy
*   bank at the slow end is slow too), so the middle of its swing lies at 0.22 to 0.31 V, under
*   mid-supply (0.33 to 0.37 V). The first cut's buffer (1/3/9/27 rvt, threshold 0.33 to 0.36 V)
*   then gave clk_out only up to 0.31 V at ss, band 0, flo, and where it did cross a duty cycle of
*   8 to 28 %.
*
* Why a skewed first stage (the options argued):
*  - Threshold at the middle of out's real swing (chosen). The skewed inverter's threshold (the
*    stage alone, DC): tt 0.235, ss 0.219, ss_cold 0.228, ff 0.248 V. Its ratio of two thresholds
*    of the kit moves little over the corners (29 mV), and lies within 0.03 V of the middle of
*    out's least complete swings (ss band 31 at 0.28 V: 0.038 to 0.414 V, middle 0.226 V; ss band
*    0 at 0.28 V: 0.001 to 0.487 V, middle 0.244 V), with 0.18 V or more to either end of them. A
*    static stage: no start-up, no memory, nothing that settles; it gives the same edges in a free
*    run, in the loop and in the short ring slices of the mismatch bench.
*  - A self-biased, AC-coupled first stage (a coupling capacitor from `out` and a feedback
*    resistor around a balanced inverter, which puts the threshold at out's mean) was tried
*    and not kept (docs/failures/outbuf-ac-coupled.md): its bias must hold over the slowest
*    band's period (about 0.8 ns), so its time constant (11 ns with 2 fF and 5 Mohm) is longer
*    than the benches' settling times; in 3 ns runs its clk_out was still drifting (duty 16 to
*    37 %), and where `out` stops between bursts (the mismatch bench's ring slices) the bias
*    would drift toward the threshold while the input is still (reasoned, not run).
*  - A differential tap (out against fb) needs a second input port on the buffer and a load on
*    fb, the PFD's input node (rotrak_core.sp and the injection timing), for a duty cycle that
*    the single-ended stage gets to within the figures below.
* Duty cycle: what the threshold leaves. At the fast end of a band `out` is a sawtooth (a slow
*   ramp up, a fast edge down) whose part above the middle is less than half the period; the
*   buffer's duty cycle is that share plus the chain's skew (the 1-fin sram PMOS makes clk_out's
*   falling edge a few ps later than its rising one): 37 to 54 % over all bands and controls at
*   the four corners, 47.7 and 49.2 % at the two bands the loop uses at tt.
*
* Sizes and their reasons:
*  - Np1: pmos_sram, 1 fin; Nn1: nmos_slvt, 2 fins, both l = 20 nm. The ring's `out` node sees
*    3 fins of gate (the first cut 2). A 1-fin rvt PMOS with a 3-fin slvt NMOS gave the same duty
*    cycle within 0.6 points for a larger frequency shift (tt band 6 at fmid: -0.31 % against the
*    first cut, this one -0.18 %); a 1-fin rvt PMOS with a 2-fin slvt NMOS (threshold 0.235 to
*    0.264 V) gave 2.6 to 3.1 points less at the fast end.
*  - Np2..Nn4: 3, 9, 27 fins rvt (the first cut's taper of 3 against 20 fF: among the tapers
*    tried on the block bench at 6 GHz into 20 fF, 1/3/9/27 gave 33 ps delay, 14.4 / 11.7 ps
*    output rise / fall and 111 uA; 2/5/12/30 gave 29 ps and 13.0 / 10.5 ps for 117 uA but
*    doubles the ring's load; 1/3/8/24 was slower, 16 ps rise). All rvt after the first stage:
*    its output is a full-swing edge.
* Measured (ring-driven deck at every corner, block bench, load on `out`, power, the mismatch
*  bench with this buffer): docs/failures/outbuf-design-runs.md.
* Device count: 8.
.subckt outbuf vdd vss in out
Np1 o1  in  vdd vdd pmos_sram l=20n nfin=1
Nn1 o1  in  vss vss nmos_slvt l=20n nfin=2
Np2 o2  o1  vdd vdd pmos_rvt l=20n nfin=3
Nn2 o2  o1  vss vss nmos_rvt l=20n nfin=3
Np3 o3  o2  vdd vdd pmos_rvt l=20n nfin=9
Nn3 o3  o2  vss vss nmos_rvt l=20n nfin=9
Np4 out o3  vdd vdd pmos_rvt l=20n nfin=27
Nn4 out o3  vss vss nmos_rvt l=20n nfin=27
* wire load on every local net
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_o3 o3 vss {cwire}
.ends outbuf
