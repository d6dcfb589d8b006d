# ring: rvt starving device alone stops the ring at the low end of the control range

**Seen.** First cut of `starved_inv`: rvt inverter (nfin 3) starved by one rvt NMOS (nfin 4, gate
vctrl), two-bank ring, osc deck of `benches/osc.py` (TT, 0.70 V, 25 C, 2026-12-18): at
vctrl = 0.20 V the ring did not oscillate (one crossing of mid-supply in 3 ns; `out` stayed at vdd).
A DC sweep of one rvt fin (drain 0.35 V) gives 14 nA at 0.2 V, 0.5 uA at 0.3 V, 4.5 uA at 0.4 V:
the low end of the range sits below threshold. An slvt starver alone kept it running but changed the
period 4x between 0.2 and 0.6 V (2.5 to 11.4 GHz at code 0): far from light starving.

**Fix.** Starver in lvt with twice the minimum length (nfin 3, l = 40 nm), and a floor device in
parallel (rvt, nfin 1, long channel, gate at vdd) that carries a fixed share of the pull-down current.
The ring now runs over the whole range and S at mid control is about 1 /V.
