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

Status: **not signed off.** The last CI run (`.ci/run` on a clean clone, empty HOME, which runs
`make test`: the Python tests, then `signoff run signoff/rotrak.toml`; corner tt; 2026-12-19) ended
in **SIGNOFF FAIL**: the closed loop at N = 24 did not finish within the 60 minutes its bench then
had (the machine ran at about half the speed of the earlier runs), so the rows lock, spur, power
and static_phase had no N = 24 value in that run. The bench now has 110 minutes; CI has not been
rerun since. The N = 24 figures below come from a `signoff sim` run of the same netlists (the stage
cell was then named `starved_invp`; its devices are those of `circuits/starved_inv.sp`).

| row | limit | figure | run |
|---|---|---|---|
| band_low | <= 3.8 GHz | 1.978 GHz | CI run, osc bench, tt, 2026-12-19 |
| band_high | >= 6.3 GHz | 10.121 GHz | same |
| band_overlap | >= 3 % | 72.6 % | same |
| filter_poles | <= 5 % | 0.0073 % | CI run, filter bench, tt, 2026-12-19 |
| lock, N = 16 | = 1 | 1 (in lock 22.1 ns after release; e_k steady at +7.8 ps) | CI run, loop bench, tt, 2026-12-19 |
| lock, N = 24 | = 1 | 1 (in lock 10.1 ns after release; e_k +9.5 ps, 0.5 ps inside the 10 ps tolerance) | `signoff sim signoff/rotrak.toml loop --corner tt --at ndiv=24`, 2026-12-19 |
| spur, N = 16 | <= -30 dBc | -31.21 dBc | CI run, loop bench, tt, 2026-12-19 |
| spur, N = 24 | <= -30 dBc | **-26.95 dBc (not met, pending)** | `signoff sim ... --at ndiv=24`, 2026-12-19 |
| power, N = 24 | <= 6.5 mW | 0.214 mW | `signoff sim ... --at ndiv=24`, 2026-12-19 |
| static_phase (stretch), N = 16 | <= 4 ps | **7.78 ps (not met, pending)** | CI run, loop bench, tt, 2026-12-19 |
| static_phase (stretch), N = 24 | <= 4 ps | **9.51 ps (not met, pending)** | `signoff sim ... --at ndiv=24`, 2026-12-19 |

Presets that the loop bench chose from its own free runs: N = 16 band 21 (+0.47 % at mid control),
Kd -588 ps/V, pump code 17; N = 24 band 8 (+0.04 %), Kd -382 ps/V, pump code 17. Closed-loop
simulation time: 49.1 min at N = 16 in the CI run; 25.9 and 36.9 min (N = 16, N = 24) in
side-by-side `signoff sim` runs; the issue's aim is 20 minutes (pending, `loop-run-time`). Only tt
was run; no ss or ff corner and no doubled wire load.

Plots (docs/plots/): `tuning_tt.png`, the 32 tuning curves at tt (CI run); `lock_16.png`, the lock
transient at N = 16 (CI run); `lock_24.png`, at N = 24 (the `signoff sim` run above). Each shows the
control voltage and e_k per reference cycle against time after release.

### Open items
- The spur at N = 24 and the static phase error in both modes come from the injection's timing:
  the reference edge is sharp and the ring's own `fb` edge a starved ramp, so at the same
  mid-supply crossing the reference reaches the mux output earlier, and the PFD's fb input is slower
  than its ref input. A delay or edge shaping matched to the `fb` path on the mux's reference input
  is the next step; it would also widen the lock margin at N = 24.
- The band steps are uneven (5.4 % near 6 GHz, cap_bank.sp); the slow-side margin of the select
  window (how slow a preset ring may start before the reference edge comes ahead of `sel`) has not
  been measured (docs/architecture.md, "Ring and injection timing").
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
  `lib/` (their measurement code), `blocks/` (block benches, plain ngspice decks), `behav/` (the
  behavioural loop).
- `tests/`: Python tests of the measurement code on cases in `tests/cases/` whose answers are known
  in closed form.
- `docs/`: the architecture contract, the port changes, `failures/` (one note for each design
  failure met, with its cause and fix), `plots/`.
- `signoff/`: the configuration, the locked limits and the pending list.
