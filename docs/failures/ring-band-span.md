# ring: bands too narrow to cover both corner ends with small steps

**Seen.** Sizing runs of the ring at codes 0 and 31 (benches/osc.py's deck, stand-in control range
0.20 to 0.60 V, 2026-12-18) with the starved stages' PMOS at 2 fins, bank unit 0.355 fF and 0.7 fF
fixed on out and fb: at ss (SS, 0.665 V, 105 C, cscale 1.10) code 0 reached only 6.215 GHz at the
high end (row limit 6.3 GHz), while at ff (FF, 0.735 V, 0 C, cscale 0.90) code 31 stayed at
3.652 GHz at the low end: both ends short of margin at once.  The ring ran 0.69x (ss) and 1.41x (ff)
as fast as at tt, a 2.0x spread against the kit check's 1.86x, and each band tuned only 1.37 to
1.5x over the range (S fell to 0.85 /V in the slow bands).  Widening the bank alone to reach both
ends would have made the step near 6 GHz about 3.8 %, above the ~3.5 % that acquisition wants.
An earlier try with 1.5 fF fixed on each node slowed code 0 to 7.05 GHz at tt: far too much.

**Fix.** The starved stages' PMOS went to 3 fins: the unstarved rising edges are faster, so the
starved falling edges are a larger share of the period; S rose to about 1.0 to 1.2 /V and each band
tunes 1.45 to 1.6x.  Then the fixed caps (trim of the top) and the bank unit (the bottom) were set
from the corner ends, which left the step near 6 GHz at about 3.1 % at tt.
