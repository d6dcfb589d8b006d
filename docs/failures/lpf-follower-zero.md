# lpf: the follower's output resistance puts a zero pair in the fit band

**Seen** (model/filter_design.py network model, 2026-12-18, before any transistor run): first cut
C2 = 100 fF, C1 = 200 fF, R1 = 42 k, R2 = 53 k (the lowest-noise choice), follower tail 20 uA
(gm 0.30 mS, Ro = 1/(gm + go) = 3.3 k). The network's poles were on target, but the three-pole fit
of its response over 100 kHz to 100 MHz was 8.5 % off with a 78 % rms residual: |H/H_target| fell
to 0.51 at 100 MHz with 130 degrees of phase.

**Cause.** C1 returns to vctrl, which the follower drives through Ro. The feedthrough
m -> C1 -> Ro adds a complex zero pair at sqrt(A/(C1 Ro R2 C2)), about 90 MHz here (Q near 2.7),
only 3.4 times the biquad's 26 MHz. Its ratio to the biquad's frequency is about
sqrt(A C0 R1 / (Ro (C0 + C2))), so it needs R1 large against Ro.

**Fix.** Tail 80 uA (eight reference copies; Ro 0.85 k, pair nfin=128 to stay in weak inversion),
C2 = 50 fF, C1 = 100 fF with the larger-R1 root (R1 about 130 k), and the trim aims the poles that
the bench's fit finds rather than the network's eigenvalues. Model fit residual 3 %, and the fitted
poles move by 0.1 % for gm -30 %. Cost: vctrl noise from R1 and R2 0.36 mV rms (1-100 MHz) instead
of 0.23 mV.
