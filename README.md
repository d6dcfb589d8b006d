# rotrak

rotrak is an injection-locked ring clock multiplier (a multiplying delay-locked loop, MDLL) for the
transmit serializer of a serial link, on the ASAP7 kit at 0.7 V +-5 %, 0 to 105 C: a 250 MHz
reference in, 4.0 GHz (N = 16) or 6.0 GHz (N = 24) out. A three-stage current-starved ring takes a
clean reference edge in place of every Nth edge of its own, so its jitter cannot build up beyond N
cycles; a frequency-tracking loop (a PFD gated by the select window, a charge pump with a 6-bit
current DAC, a third-order filter) trims the ring so that the injected edge lands where the ring's
own would have. The loop is designed by pole-zero positioning on a third-order Gaussian closed
loop, and the filter is derived from it (docs/architecture.md, "Loop design values").

This is the first cut: every analog block is ASAP7 transistors (`circuits/`), and the whole
transistor loop locks from preset codes at the typical corner in both modes. The logic, the
behavioural model with its noise budget, the ss and ff corners and the flow come later
(`signoff/pending` lists all that is open).

## Block diagram

```
 ref (250 MHz) --+----------------------+-----------------------------+
                 |                      |                             |
                 v                      v                             v
          +-------------+  sel   +------------------------------+   out   +--------+
 last --->|  sel_gate   |------->| ring                         |----+--->| outbuf |--> clk_out
          | (set on y,  |---+    |  inj_mux -> y                |    |    +--------+    (20 fF)
          |  release on |   |    |  starved_inv -> out          |    |
          |  ref & out) |   |    |  starved_inv -> fb           |    |
          +-------------+   |    |  cap_bank b[4:0] on out, fb  |    |
                ^           |    +------------------------------+    |
                |           |        ^ vctrl        | fb             |
                |           v        |              v                |
   +------------+----+   +-----------------+  up/dn   +-------+  iin  +--------------------+
   | divider /16 /24 |   | pfd, gated by   |--------->| cpump |------>| lpf: integrating C |
   | (TSPC, nsel)    |   | sel (ref vs fb) |          | c[5:0]|       | + Sallen-Key       |
   +-----------------+   +-----------------+          +-------+       | biquad; forced to  |
        ^ out    | div (to the logic)                    ^ vbn vbp    | fmid / flo / fhi   |
        |        v                                       |            +---------+----------+
        +--- out                     +------+            |                      |
                                     | bias |------------+                      +--> vctrl
                                     +------+ (beta multiplier, bias_en)
```

The timing of the injection (which edge opens the select window, which releases it, what the PFD
compares) is in docs/architecture.md, "Ring and injection timing"; ports are those of the blocks
page, with the changes recorded in docs/blocks.md.

## Results

Status: **not signed off** (SIGNOFF OPEN). The last CI run (`.ci/run` on a clean clone with an
empty HOME, which runs `make test`: the Python tests, then `signoff run signoff/rotrak.toml -j 8`;
corner tt; 2026-12-19, commit "PFD: full-swing drives for the pump's switches") ended in
**SIGNOFF OPEN**: every row that it ran at tt is met, and all that failed is on the pending list
(the rows of the model, the logic and the flow, not built yet). Every figure below is from that
run.

| row | limit | figure |
|---|---|---|
| band_low | <= 3.8 GHz | 1.978 GHz (osc bench) |
| band_high | >= 6.3 GHz | 10.121 GHz |
| band_overlap | >= 3 % | 72.6 % |
| filter_poles | <= 5 % | 0.0073 % (filter bench) |
| lock, N = 16 | = 1 | 1 (in lock 26.1 ns after release) |
| lock, N = 24 | = 1 | 1 (in lock 14.1 ns after release) |
| spur, N = 16 | <= -30 dBc | -40.84 dBc |
| spur, N = 24 | <= -30 dBc | -35.30 dBc |
| power, N = 24 | <= 6.5 mW | 0.215 mW (N = 16: 0.186 mW) |
| static_phase (stretch), N = 16 | <= 4 ps | 1.79 ps |
| static_phase (stretch), N = 24 | <= 4 ps | 1.37 ps |

Presets that the loop bench chose from its own free runs: N = 16 band 21 (+0.47 % at mid control),
Kd -588 ps/V, pump code 17; N = 24 band 8 (+0.04 %), Kd -382 ps/V, pump code 17.
Closed-loop simulation time in that run: 40.7 min at N = 16 and 57.9 min at N = 24, against
the issue's aim of 20 minutes (pending, `loop-run-time`); the whole CI run took 61.5 minutes (07:15
to 08:17 UTC, other simulations beside it), and a rerun on the next commit (these docs, the
acquisition bench; 08:36 to 09:37 UTC, nothing else running) 61.2 minutes with the same figures
(closed loop 40.6 and 57.4 min): over the issue's hour (pending, `loop-run-time`). The CI run
before them, with the first PFD, took 52 minutes.
Only tt was run; no ss or ff corner and no doubled wire load.

Plots (docs/plots/, from that run): `tuning_tt.png`, the 32 tuning curves at tt; `lock_16.png` and
`lock_24.png`, the lock transients (control voltage and e_k per reference cycle against time after
release).

### Open items
- The static phase error is what is left of three parts that were measured one by one in a
  scratch closed-loop run with the first PFD (a script not kept in the project; tt,
  2026-12-19; docs/failures/pfd-runt-up-drive.md): the slow, starved `fb` edge
  delays both the mux's ring path (12.8 ps more than the reference path at N = 24) and the PFD's
  DN cell (about 15 ps), and these nearly cancel; the PFD and pump pair's own offset is -0.67 ps
  at pump code 17 and moves from +1.9 ps (code 8) to -2.1 ps (code 40)
  (benches/blocks/pfd_cpump.sp, tt). Neither the cancellation nor the code dependence has been
  run at ss or ff yet.
- The behavioural loop with the transistor PFD swapped in does not lock at N = 16
  (benches/behav/README.md); the cause is not found.
- The band steps are uneven (5.4 % near 6 GHz, cap_bank.sp). Presets one band off the chosen
  one still acquire at tt (benches/acq.py, 2026-12-19: in lock 42 to 46 ns after release one band
  faster in either mode and one band slower at N = 16; 186 ns at N = 24 one band slower, where the
  reference edge came before `sel` for the first 100 ns; docs/architecture.md, "Ring and
  injection timing", step 2); at ss and ff this has not been run.
- Every other row, cell and fault not built yet is in `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command on this machine (`signoff help`): it judges every
row of the specification from the benches' printed figures. Only a run whose last line is
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`. It also needs ngspice 45 with the ASAP7 kit under `$PDK_ROOT` and
Python 3 (the venv that the commands below make: numpy, scipy, control, matplotlib, pytest).

## Commands

    make main    # the main job: every bench at tt (oscillator, filter, closed loop at N = 16 and
                 # N = 24) through signoff; figures in build/signoff-main.txt, plots to docs/plots/
    make test    # the tests: Python tests of the measurement code (tests/), then the whole
                 # signoff run; prints signoff/pending; fails on SIGNOFF FAIL or ERROR

`.ci/run` installs what the project uses and runs `make test`. While designing, one bench at one
corner: `signoff sim signoff/rotrak.toml loop --corner tt --at ndiv=24` (or `make osc`, `make
filter`, `make loop16`, `make loop24`). The behavioural loop and the block-by-block swaps to
transistors are in benches/behav/README.md.

## Layout of the project

- `circuits/`: one block a file, each a hand-written SPICE subcircuit whose comments give its
  topology and the reason for each size; `ring.sp` and `rotrak_core.sp` are included by the decks.
- `benches/`: `osc.py` (bands), `filter.py` (pole fit), `loop.py` (the closed transistor loop),
  `acq.py` (the same loop from a band preset off the chosen one; not a signoff bench),
  `lib/` (their measurement code), `blocks/` (block benches, plain ngspice decks), `behav/` (the
  behavioural loop).
- `tests/`: Python tests of the measurement code on cases in `tests/cases/` whose answers are known
  in closed form.
- `docs/`: the architecture contract, the port changes, `failures/` (one note for each design
  failure met, with its cause and fix), `plots/`.
- `signoff/`: the configuration, the locked limits and the pending list.
