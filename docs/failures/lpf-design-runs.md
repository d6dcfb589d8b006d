# lpf: the runs behind the filter's figures

Moved from the comments of circuits/lpf.sp (the circuit keeps the design and its reasons; the runs
are here). The failures these runs belong to: docs/failures/lpf-follower-zero.md,
docs/failures/lpf-corners-rc.md (fixed by the time-constant trim) and
docs/failures/lpf-trim-r2-switch-ron.md.

**Where the figures came from.** Bench figures of the untrimmed filter: `signoff sim
signoff/rotrak.toml filter --corner tt` (and `--corner ss`, `--corner ff`), from /work/main,
2026-12-18 (among them the pole error of 20.7 % at ss and 30.3 % at ff that the trim removes);
figures of the trimmed filter from `signoff sim signoff/rotrak.toml filter --corner CORNER --out
build/filter` in the filter worktree, 2026-12-19; model figures: `.venv/bin/python
model/filter_design.py`, the same days.

**Untrimmed.** The model's solve with the bench's measured offset at tt taken out (AIM_SHIFT) gave
pole_error_pct 0.007 at tt on the bench (benches/filter.py), before the trim arrays. Noise: ngspice
.noise of the whole filter with its bias at mid control (the bench's AC deck with a noise
analysis, tt, 2026-12-18; BSIM-CMG default noise parameters): 0.38 mV rms over 1-100 MHz, against
the model's 0.36 mV from R1 and R2; total C 0.61 pF. The ngspice .noise run was not repeated on
the trimmed filter; with the trim the model gives 0.345 mV rms at code 12 (2026-12-19). The
follower's gain at l=20n (0.96 against 0.98) and its closed-loop bandwidth (16.7 GHz with 6 fF,
ideal 10 uA reference) come from scratch DC and AC runs at tt.

**The PFD's sampling** (model/filter_design.py, sampling_effect; run 2026-12-18, python-control
0.10): continuous Gaussian: step overshoot 0.06 %, peaking 0 dB, -3 dB at 10.00 MHz; exact
z-domain: step overshoot 2.44 %, no peaking, -3 dB at 11.25 MHz; Pade delay of Tref/2 (order 5):
overshoot 2.42 %, no peaking, -3 dB at 11.31 MHz.

**Trim switches** (scratch runs, 2026-12-19): pmos_slvt on-resistance at 4/7 of vdd 11.56 k fin
(tt), 17.4 k (ss), 15.3 k (ss_cold), 10.8 k (ff); channel capacitance 0.061 fF a fin on, 0.023
off. Leak out of iin with the trim arrays and no force input high: 136 pA at tt, 239 pA at ss
(filter bench, 2026-12-19).

**Measured after the calibration** (filter bench: the SAR on rc_cal against the 250 MHz reference,
its code on r0..r4; `signoff sim signoff/rotrak.toml filter --corner CORNER --out build/filter`,
2026-12-19; bench time 73 to 96 s each, the calibration 16 to 20 s of it):

| corner | code | pole_error_pct | the filter at the codes around (same bench's decks) |
|---|---|---|---|
| tt | 12 | 0.138 | 11: 2.33 |
| ss | 2 | 1.243 | 1: 1.395, 3: 3.34 |
| ss_cold | 2 | 0.957 | 1: 1.87, 3: 3.20 |
| ff | 27 | 0.821 | 28: 1.30 |

With `-D wire_ff=0.30` (doubled wire loads): tt code 12, 1.097 %; ff code 27, 0.507 %. The codes
around were measured with the same bench's functions at a fixed code (build/scratch script,
2026-12-19), not by signoff.

Follower range at the slow supply (0.665 V, the same runs): vctrl reaches 0.056..0.622 V (ss) and
0.035..0.627 V (ss_cold); least incremental gain over vctrl 0.25..0.55 V 0.887 (ss, at the 0.55 V
end) and 0.934 (ss_cold), over the forced span (0.29..0.47 V) 0.960 and 0.973. Forced levels ss
0.289 / 0.381 / 0.472 V, settling 13.5 ns (ss), 15.0 ns (ss_cold).
