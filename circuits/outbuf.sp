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
*   reaches the supply. In the ring with its core loads (benches/blocks/outbuf_ring.sp, bands 0
*   to 31 at vctrl 0.28, 0.40, 0.53 V, the range flo to fhi of every corner and a little more)
*   `out` never swings to the supply at any band or corner: it peaks at 0.41 to 0.63 V and its
*   bottom lies at 0.00 to 0.06 V (the falling edge of a heavy bank at the slow end is slow too),
*   so the middle of its swing lies at 0.22 to 0.31 V, under mid-supply (0.33 to 0.37 V). The
*   first cut's buffer (1/3/9/27 rvt, threshold 0.33 to 0.36 V) gave clk_out only up to 0.31 V
*   at ss, band 0, vctrl 0.289 V (flo), and up to 0.49 V at tt band 0 at flo; where it did
*   cross it gave a duty cycle of 8 to 28 % (design runs of the ring deck's circuit with that
*   buffer: tt and ss, bands 0, 16, 31 at flo, fmid, fhi, and ss_cold band 0 at flo, where
*   clk_out reached 0.44 V only; 2026-12-19).
*
* Why a skewed first stage (the options argued):
*  - Threshold at the middle of out's real swing (chosen). The skewed inverter's threshold,
*    DC sweeps of the stage alone at the four corners (2026-12-19): tt 0.235, ss 0.219,
*    ss_cold 0.228, ff 0.248 V. Its ratio of two thresholds of the kit moves little over the
*    corners (29 mV), and lies within 0.03 V of the middle of out's least complete swings
*    (ss band 31 at 0.28 V: 0.038 to 0.414 V, middle 0.226 V; ss band 0 at 0.28 V: 0.001 to
*    0.487 V, middle 0.244 V), with 0.18 V or more to either end of them. A static stage: no
*    start-up, no memory, nothing that settles; it gives the same edges in a free run, in the
*    loop and in the short ring slices of the mismatch bench.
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
*   falling edge a few ps later than its rising one). Measured below: 37 to 54 % over all bands
*   and controls at the four corners, 47.7 and 49.2 % at the two bands the loop uses at tt.
*
* Sizes and their reasons:
*  - Np1: pmos_sram, 1 fin; Nn1: nmos_slvt, 2 fins, both l = 20 nm. The ring's `out` node sees
*    3 fins of gate (the first cut 2). Tried in design runs of the ring (2026-12-19): a 1-fin
*    rvt PMOS with a 3-fin slvt NMOS gave the same duty cycle within 0.6 points (37.9 % at
*    ss_cold band 0, flo; 48.7 / 54.4 % at ss band 31, flo / fhi) for a larger frequency shift
*    (tt band 6 at fmid: -0.31 % against the first cut, this one -0.18 %); a 1-fin rvt PMOS
*    with a 2-fin slvt NMOS (threshold 0.235 to 0.264 V) gave 2.6 to 3.1 points less at the
*    fast end (35.1 / 43.5 % at ss_cold band 0, flo / fhi, against 37.7 / 46.6 %).
*  - Np2..Nn4: 3, 9, 27 fins rvt (the first cut's taper of 3 against 20 fF; among the tapers
*    tried on the block bench, tt, 6 GHz, 20 fF, 2026-12-18, 1/3/9/27 gave 33 ps delay,
*    14.4 / 11.7 ps output rise / fall and 111 uA; 2/5/12/30 gave 29 ps and 13.0 / 10.5 ps for
*    117 uA but doubles the ring's load; 1/3/8/24 was slower, 16 ps rise). All rvt after the
*    first stage: its output is a full-swing edge.
*
* Measured (this design, 2026-12-19):
*  Ring-driven deck, benches/blocks/outbuf_ring.sp (bands 0, 8, 16, 24, 31 at vctrl 0.28, 0.40,
*  0.53 V, 15 points a corner; SIGNOFF_HEADER set to each corner's header in signoff's form,
*  ngspice -b, 2026-12-19): every point passes at every corner (outbuf_ring.failed = 0: one
*  clk_out edge a ring cycle, and clk_out within 10 % of vdd of both rails in every period).
*    corner   out bottom / peak (V)     clk_out (V)       duty (%)     delay (ps)   f (GHz)
*    tt       -0.001..0.043 / 0.454..0.589  -0.012..0.711  39.0..52.9   33.7..58.8   1.92..10.15
*    ss        0.001..0.055 / 0.414..0.536  -0.009..0.672  39.1..54.4   47.6..76.9   1.39..6.89
*    ss_cold  -0.001..0.025 / 0.448..0.572  -0.012..0.676  37.2..50.7   43.6..86.9   1.22..7.28
*    ff       -0.001..0.048 / 0.478..0.626  -0.014..0.748  40.3..53.6   25.5..42.4   2.86..14.47
*  (clk_out: the highest per-period minimum .. the lowest per-period maximum.) Duty: lowest at
*  band 0 at 0.28 V (the sawtooth), highest at band 31 at 0.53 V. Delay: from out's crossing of
*  the middle of its own swing to clk_out's mid-supply crossing, longest at the slow bands at
*  0.28 V (a ramp of about 0.8 mV/ps). Buffer supply current (its 20 fF load included): tt 36.8
*  (band 31, 0.28 V) to 190.4 uA (band 0, 0.53 V); ff up to 294 uA at 14.5 GHz.
*  Load on `out`, against the first cut's buffer in the same deck (design runs, 2026-12-19):
*  the ring's frequency moves by -0.18 % (tt band 6 at fmid, the band the loop uses at tt for
*  N = 24: 6.182 -> 6.171 GHz), -0.12 % (tt band 14, fmid), -0.22 % (ss_cold band 0, flo),
*  -0.15 % (ff band 14, fmid), -0.23 % (ff band 0, fmid), -0.07 % (ss band 31, flo).
*  Power at tt: band 6 at fmid (6.17 GHz) 120.6 uA, 84.4 uW (the first cut 117.8 uA, 82.5 uW,
*  with a 22.7 % duty cycle and clk_out to 0.699 V only); band 14 at fmid (4.10 GHz) 83.2 uA.
*  At that point duty 47.7 % and delay 38.7 ps (the first cut 71.7 ps); band 14: 49.2 %, 41.2 ps.
*  Block bench, benches/blocks/outbuf.sp (tt, ideal full-swing 6 GHz square with 15 ps edges,
*  20 fF; ngspice -b, 2026-12-19): delay 30.0 ps rising / 39.8 ps falling (at mid-supply: the
*  low threshold meets a full-swing input's rising edge early and its falling edge late, so
*  such an input would come out at about 56 % duty), output rise / fall 14.4 / 11.7 ps (20-80 %),
*  112.8 uA, 78.9 uW. The first cut: 33 ps, 14.4 / 11.7 ps, 111 uA.
*  Copies of that bench with the corner's model file, .temp, .param line and the measure levels
*  at its own mid-supply and 20 / 80 % (design runs, 2026-12-19): ss 41.1 / 53.7 ps delay,
*  21.8 / 16.8 ps rise / fall, 104.5 uA; ss_cold 37.9 / 49.9 ps, 19.1 / 15.3 ps, 104.1 uA;
*  ff 23.3 / 31.4 ps, 10.2 / 8.7 ps, 122.6 uA.
*  Mismatch bench with this buffer (`signoff sim signoff/rotrak.toml mismatch --corner tt --at
*  ndiv=24 --out build/swing-mm`, 2026-12-19): it runs through, clk_out's edge found after
*  `out`'s in every ring slice; e_clk_out within 0.10 ps of e for all 20 seeds; static_phase_ps
*  36.26 (the CI run of 2026-12-19 with the first cut's buffer: 36.23).
*  Loop bench: docs/failures/ring-out-swing-ss.md, "Fix".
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
