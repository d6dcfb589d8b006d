# rc_cal: the calibration deck stopped short of its own stop time at 251.25 MHz

**Seen** (tests/test_rccal.py, a stand-in for ngspice that runs each deck to the stop time as
written, 2026-12-21): with the reference 0.5 % off 250 MHz (251.25 MHz, and 248.75 MHz) every SAR
step failed in spice.check_reached ("short of" its stop time; the message printed both times
with four digits, 1.1460e-08, and now prints ten).

**Cause.** benches/lib/rccal.py wrote the stop time with four significant digits (1.1460e-08 for
1.14602e-08 s, 1.7e-5 short), while spice.check_reached compares the run's last point with the
unrounded value to 1e-6. At 250 MHz the stop time, 11.5 ns, has four digits, so it never showed.
The reference pulse's delay, width and period had four digits too.

**Fix.** The deck's times are written with 11 significant digits (rccal.num), and one function
(rccal.stop_time) gives the deck's stop time and the one its check compares. A deck with these
values run in ngspice 45 (a 1 kOhm, 10 fF RC, no kit) ended 4e-10 from the stop time and its
reference edges lay 3.98010 ns apart.
