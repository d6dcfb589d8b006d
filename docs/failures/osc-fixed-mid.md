# osc bench: a fixed "mid" of 0.40 V disagreed with the loop

**Seen.** The osc bench took its band table's middle at a fixed 0.40 V, while the filter forces the
control to 4/7 of vdd (0.38 V at 0.665 V, 0.42 V at 0.735 V): at ss the loop bench stopped with
"target 6.000 GHz above band 0 at mid" (band 0 at 5.92 GHz), while the osc bench's table showed
band 0 faster; the two disagreed on which band is which (the review of the issue "Self-calibrating
loop at every corner", 2026-12-19).

**Fix.** The osc bench measures the forced levels (lpf's DC point with fmid, flo, fhi = 1 in turn,
vbn from bias) at the corner and measures every band there; it also measures the pump's compliance
range and reports the sequencer's counts, kept band and pump code (benches/osc.py).
