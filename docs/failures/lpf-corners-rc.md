# lpf: the pole error at ss and ff is the passive spread (open)

**Seen** (signoff sim signoff/rotrak.toml filter --corner ss / --corner ff, 2026-12-18):
pole_error_pct 20.7 % at ss and 30.3 % at ff (limit 5 %; the row is judged at tt now, 0.007 %).

**Cause.** The biquad's pair scales as 1/(rscale cscale): 1/(1.15 x 1.10) = 0.79 at ss and
1/(0.85 x 0.90) = 1.31 at ff, i.e. 21 % and 31 %. The transistors add well under 1 % (the fitted
pairs are -1.0698e8 +- j7.632e7 and -1.7481e8 +- j1.2665e8 rad/s). The pump-code calibration
corrects alpha (the gain), not the time constants.

**Open.** Meeting the row at every corner needs a trim of the filter's time constants (for example
switched segments of R1 and R2 set by a code that the logic calibrates against the reference), or a
decision of the specification's owner on how this row treats the passive corners.
