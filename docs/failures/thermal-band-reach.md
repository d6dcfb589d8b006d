# logic: codes calibrated at 0 C lose lock when the die heats to 105 C (ff, N = 24)

**What failed.** The issue "Codes calibrated at 0 C lose lock when the die heats to 105 C: ff,
0.735 V, N = 24" held the logic's codes from a calibration at 0 C (band 12, pump code 27 or 28,
rtrim 27) while the whole core ran at 105 C: clk_out at 5.72 GHz (-46 400 ppm), no cycle in lock.
The thermal bench (benches/thermal.py, design rows temp_hold and temp_hold_freq) shows it on the
whole transistor loop: RESULTS_BEFORE

**Cause.** The band search kept the slowest band whose count with the filter forced to mid was at
least 81, so the lock sat just below fmid, and the ring's tuning flattens above fmid (at ff, 0 C,
band 12: 5.178 / 6.018 / 6.393 GHz at flo, fmid and the pump's compliance top c_hi). From 0 to
105 C the ring slows by 5 to 7 % at tt and ff, more than the flattened top holds: with ff's 0 C
codes band 12 tops at 5.94 GHz at 105 C (c_hi 0.569 V there), 1.0 % short of 6.0 GHz, and with
band 11 (the pick when band 12 reads 80) 3.8 % is left. Which of the two a chip picks is the
window's phase against `div`. Nothing in the band choice left room for the temperature range;
no bench held one end's codes at the other end.

**Fix.** The band search runs with the filter forced low and keeps the fastest band whose count
there is at most 78 (rtl/rotrak_seq.sv, KEEP_LO; the search on the inverted code; the count at
the result then with fmid forced): the lock lies just above flo, low in the band, where the curve
is steep, and the flattened top is all left above it. Over the band tables of the osc bench at
0 and 105 C (tools/band_margins.py; docs/architecture.md, "Band choice over temperature", with
the runs), the least reach above the lock at the far temperature went from -1.0 % to +8.4 %, the
reach below stays 23 % or more, flo stays at least 1.3 % below the target at calibration (the Kd
check c_lo <= 80 holds by construction), and the ring at the preset starts at least 3.0 % fast at
either temperature (it started up to 5.4 % slow before). Thresholds tried on the same tables:
75 to 77 at flo and 84 or 85 at fmid leave 3.8 % at ff, N = 24; 79 at flo leaves flo 0.3 % below
the target; 86 at fmid the same. The mirror of the rule in the benches (coredeck, free_driver,
bands, osc, model_meas.lock_point, acq) and the logic bench's band rule moved with it. On the
whole transistor loop: RESULTS_AFTER
