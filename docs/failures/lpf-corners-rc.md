# lpf: the pole error at ss and ff is the passive spread (fixed by the time-constant trim)

**Seen** (signoff sim signoff/rotrak.toml filter --corner ss / --corner ff, 2026-12-18):
pole_error_pct 20.7 % at ss and 30.3 % at ff (limit 5 %; the row was judged at tt then, 0.007 %).

**Cause.** The biquad's pair scales as 1/(rscale cscale): 1/(1.15 x 1.10) = 0.79 at ss and
1/(0.85 x 0.90) = 1.31 at ff, i.e. 21 % and 31 %. The transistors add well under 1 % (the fitted
pairs are -1.0698e8 +- j7.632e7 and -1.7481e8 +- j1.2665e8 rad/s). The pump-code calibration
corrects alpha (the gain), not the time constants.

**Fix** (2026-12-19). R1 and R2 became trimmed resistors (five pmos-switched binary segments,
k = 0.76 + 0.02 code, nominal at code 12; ports r0..r4 on lpf), set by the chip's own 5-bit SAR on
the replica rc_cal against the reference (circuits/rc_cal.sp, benches/lib/rccal.py). The filter
bench runs that calibration first. signoff sim signoff/rotrak.toml filter --corner CORNER --out
build/filter, 2026-12-19: tt code 12, 0.138 %; ss code 2, 1.243 %; ss_cold code 2, 0.957 %; ff code
27, 0.821 %; with -D wire_ff=0.30 tt 1.097 %, ff 0.507 %.
