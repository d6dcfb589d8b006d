# pfd: the reference delay's small devices, and its size doubled in the same ratio

**Why.** The PFD's reference delay (two slvt inverters, PMOS 1 + NMOS 2 fins then 1 + 1, in front
of the UP cell; pfd-zero-charge-point.md) sets the loop's zero-charge point, and its four devices
of one and two fins carry the largest threshold spread of the kit's mismatch model (20 mV /
sqrt(nfin)) of any device that sits directly in that point. Its share of the mismatch figure was
not measured on its own (no `--only pfd` run was made). The issue's phase B, item 10, asks for
larger devices in the same ratio, with the nominal zero-charge point kept.

**Tries** (the mismatch bench's nominal slice, benches/blocks/static_slice.py at each corner's
presets from the mismatch bench's own runs: tt band 6, 0.3812 V, code 30; ss band 0, 0.3245 V,
code 30; ss_cold band 0, 0.3211 V, code 22; ff band 13, 0.3779 V, code 22; `--pfd
FILE` for each cut; 2026-12-20, 16:58 to 17:45 UTC; e at clk_out):

| cut | tt e | ss e | ss_cold e | ff e |
|---|---|---|---|---|
| before: 1 + 2, 1 + 1 (the mismatch bench's runs; ff by static_slice) | +1.53 ps | +2.43 ps | +3.35 ps | -1.02 ps |
| 2 + 4, 2 + 2, a copy of the UP cell's input gates on refd (rvt 1 + 3) | -1.30 ps | - | - | - |
| the same and 0.15 fF on rdb and refd | +0.81 ps | - | - | - |
| the same with 0.20 fF (kept) | not run | +3.75 ps | +4.62 ps | -0.38 ps |

Doubling the devices and the gate load left the wire (0.15 fF on each node) half its share, so
the delay shortened (e -2.8 ps at tt); an ideal capacitor on each node puts the share back
(+2.1 ps for 0.15 fF at tt, so 0.20 fF for the remaining 0.7 ps, by that slope). The tt figure of
the kept cut was not run before the stop. ss, ss_cold and ff move by +1.3, +1.3 and +0.6 ps: the capacitors
scale with cscale (1.1 at ss) and not as the gates do. The ss baseline came from the bench's
calibration with full steps and the others with half steps (benches/mismatch.py, calibrate()),
which moved the settled timings by up to 0.2 ps at ss.

**Expected effect on the loop** (not run; the loop bench is the check): static phase and spur as
before within the moves above. At ff, N = 24, where e was slightly negative and the spur margin
thinnest (pfd-zero-charge-point.md, the trade-off), e moves toward zero; at ss it moves toward
the hand-back's first-period excess F (+5.7 ps), which the spur favours, and away from the
stretch row's 4 ps; at ss_cold (F +4.1 ps) it moves past F to +4.6 ps, still inside the spur's
window (about F - 5 to F + 4.5 ps), and past the stretch row's 4 ps. The delay's threshold spread falls by 1/sqrt(2); its effect on the mismatch
figure (19.63 ps before, tt) was not measured.
