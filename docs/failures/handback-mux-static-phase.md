# hand-back: the clocked-inverter mux removed the pattern but moved the PFD's balance point

**What failed.** The mux of two clocked inverters (ring side: enable devices at the rails, data
devices at y; reference side: data devices at the rails, enable devices at y; all rvt, 3 fins;
selb and seld inverters as before; 12 devices):

    Nsp  selb sel  vdd vdd pmos_rvt nfin=2 l=20n     Nsn  selb sel  vss vss nmos_rvt nfin=2 l=20n
    Ndp  seld selb vdd vdd pmos_rvt nfin=2 l=20n     Ndn  seld selb vss vss nmos_rvt nfin=2 l=20n
    Nae  ap   seld vdd vdd pmos_rvt nfin=3 l=20n     Nap  y    a    ap  vdd pmos_rvt nfin=3 l=20n
    Nan  y    a    an  vss nmos_rvt nfin=3 l=20n     Nane an   selb vss vss nmos_rvt nfin=3 l=20n
    Nrp  rp   ref  vdd vdd pmos_rvt nfin=3 l=20n     Nre  y    selb rp  vdd pmos_rvt nfin=3 l=20n
    Nrne y    seld rn  vss nmos_rvt nfin=3 l=20n     Nrn  rn   ref  vss vss nmos_rvt nfin=3 l=20n

`fb` then only drives two gates, and no node held by the reference ever meets it, so the
hand-back pattern went away at tt, N = 24; but with the control set for e_k = 0 the PFD sees the
reference far ahead of fb, so the closed loop would settle with a static phase error of about
that much, and the window's slack fell.

**Figures** (handback bench: `signoff sim signoff/rotrak.toml handback --corner C --at ndiv=N
--out build/hb/fix3-C-N` with this mux, against `signoff sim signoff/hb_base.toml handback ...
--out build/hb/base-C-N` (signoff/hb_base.toml: a throw-away configuration, not kept; tt, 24: build/hb/base2-tt-24; tt, 16: signoff/rotrak.toml before the
change) on a copy of the transmission-gate circuits; 2026-12-19; the band is the one the bench's
band search picked for each mux):

| corner, N | mux | band | first period (ps) | pattern p-p (ps) | spur, tiled 16 cycles (dBc) | slack (ps) | PFD dn after up (ps) |
|---|---|---|---|---|---|---|---|
| tt, 24 | TG | 8 | +3.16 | 3.47 | -33.73 | 45.8 | 2.36 |
| tt, 24 | clocked | 9 | +0.01 | 0.64 | -45.68 | 41.8 | 11.80 |
| tt, 16 | TG | 21 | +1.68 | 1.97 | -43.13 | 74.2 | not printed (run before the figure) |
| tt, 16 | clocked | 22 | -5.23 | 5.71 | -31.35 | 67.8 | 12.34 |
| ss_cold, 16 | TG | 8 | +2.95 | 3.37 | -37.51 | 76.0 | 2.19 |
| ss_cold, 16 | clocked | 9 | -2.04 | 2.44 | -40.92 | 69.5 | 16.87 |

**Cause.** The static phase of the loop is what is left of two delays of the slow, starved `fb`
edge that nearly cancel: the mux's ring path (fb through a transmission gate onto m, then the
output inverter) and the PFD's DN cell (README, "Open items"). In the clocked-inverter mux the
slow `fb` edge drives y's stack directly, a faster response than through the gate and m, while
the reference side (data devices at the rails) also discharges its inner node and is slower;
the cancellation is gone. The PFD figure at e_k = 0 (dn's rising edge after up's) moved by
9.4 ps at tt, N = 24 and 14.7 ps at ss_cold, N = 16: the loop, which settles where up and dn match (to the pump's
own offset, -0.67 ps at code 17), would then sit about that far from e_k = 0, over the static
phase limit of 4 ps. The slack before the reference edge fell by 4 to 6 ps for the same reason.

The cut before this one, with both sides' data devices at y (handback-mux-ref-coupling.md), kept
the balance (4.29 against 2.36 ps, slack 48.6 ps, tt, N = 24): the move comes from turning the
reference side's stack round, which makes its inner node part of every reference edge.

**Fix.** Not kept: inj_mux.sp is the transmission-gate mux again. The way on is the cut with both
data stacks at y (balanced), with the reference's falling edge kept out of y some other way (it
comes 2 ns after the injection, while the ring side drives y), checked at every corner and mode
for the pattern, the PFD figure and the slack.
