* lock_sense: lock-sense flags of rotrak (ports: vdd vss ref fb sel up dn ld_up ld_dn ld_cmp)
*
* Function (docs/blocks.md, lock_sense): in each injection the UP channel samples whether the PFD's
* dn has risen a fixed delay tau after up rose, the DN channel whether up has risen tau after dn
* rose. ld_up = 1: dn came more than about tau after up, i.e. the reference led (the ring is late)
* by more than the lock tolerance; ld_dn = 1: up came more than about tau after dn (the reference
* lagged). Both flags compare the PFD's own two edges with each other, so the PFD's set delay and
* its reset pulse drop out; only tau (a gate delay) and the PFD's up/dn output skew are left.
* ld_cmp (the comparison sign) changes level once in every injection whose comparison was made.
* The flags and ld_cmp change some 60 to 175 ps after the reference edge and hold statically until
* the next injection. The ports ref and fb are not used (they stay so that the ports hold); the
* block loads only up, dn (2 fins each) and sel (4 fins).
*
* Design value: +-10 ps, the specification's "in lock" window on e_k (section "Rows and figures"),
* which is what the lock detector (rtl/rotrak_lockdet.sv) turns the flags into: a cycle is good
* when both flags are 0 and ld_cmp changed, and 32 good cycles in a row claim lock. The window is
* held about the PFD and pump's zero-charge point (where the loop settles), not about dt = 0. A threshold well above 10 ps would
* let the logic claim a lock that the specification's criterion refuses, one well below it would
* count the loop's static phase error and jitter as bad cycles. tau is a gate delay, so the
* thresholds scale with the corner's gate speed.
*
* Topology, per channel (UP shown; DN is the same with dn for up and the other channel's nodes):
*   gu  : up seen, latched (active low). P(sel) precharges it while sel is low; N(up) (slvt,
*         2 fins) pulls it low when up rises; a feedback N(mu)-N(sel) holds it low once it has
*         crossed the first inverter's threshold, for the rest of the sel window. Latched because
*         the PFD's pulses are short and dn's is a runt at its shortest: without the feedback the
*         DN clock came late and sampled gu while it was being precharged.
*   mu, nu, cku: three slvt inverters from gu, with Cmu = 0.6 fF on mu: cku rises tau after gu
*         falls; the last inverter (2 fins) drives the flop's four clock gates with a sharp edge.
*         cku stays high until sel falls.
*   a 9-device positive-edge TSPC flop (the divider's kind) on cku with d = gd (the DN channel's
*         latched "dn seen", active low):
*           stage 1  au = NOT gd while cku is low (P(gd)-P(cku) 2 fins each / N(gd));
*           stage 2  bu precharged while cku is low, discharged at the cku rising edge iff au is
*                    high, so bu = the sampled gd;
*           stage 3  qu = NOT bu while cku is high.
*         So qu = 1 when dn had been seen at the sample (error small), 0 when not (dn late).
*   ld_up = NOT qu (output inverter: the port never touches a dynamic node), and a weak keeper
*         (ld_up -> qu, l = 300 nm) that holds qu statically while cku is low
*         (docs/failures/lock-sense-keeper.md).
*   The DN channel: gd from dn, md, nd, ckd (first two inverters 2 fins, Cmd = 1.1 fF on md), its
*   flop on ckd samples gu.
* Why the two channels differ: dn comes out of the PFD one stage later than up (through its
*   transmission gate, pfd.sp) and with a slower edge, so at zero input time difference gd falls
*   several ps after gu; the loop settles where the pump's charge is zero, with fb some 18 ps
*   (tt) before ref at the PFD's inputs, and the flags' window must lie about that point.
*   Cmu = 0.6 fF and Cmd = 1.1 fF (the DN chain's inverters 2 fins, so it takes the larger
*   capacitor for its delay) put the thresholds about +-10 ps from it with the real edges (the
*   ring's slow starved fb edge, the reference through refbuf, the pump's switches as the load:
*   benches/blocks/lock_sense.py); Cmu 1.1 fF and no Cmd, sized with ideal edges, left the DN
*   threshold 3.8 ps from it at tt (docs/failures/lock-sense-real-edges.md). The chains are slvt
*   so that they stay well inside the sel window at ss.
* Why this, not a fixed delay after (ref AND sel) (the first cut): that delay grew at ss far more
*   than the PFD's set delay and reset pulse that it stood against, and sel's fall cut it
*   part-way (docs/failures/lock-sense-ss.md).
* Comparison sign ld_cmp: a 9-device TSPC toggle (the same flop, d = its own qc) on cku, an
*   output inverter and a weak keeper as on the flags (13 devices, rvt). Stage 2's nmos and
*   stage 3's three devices 2 fins, the rest 1 fin: unlike a flag, it changes state in every
*   window, within cku's high time, which at ss with the doubled wire loads is some 60 ps when
*   dn came first (cku rises just before sel falls); with all 1 fin, qc had risen only to 0.6 V
*   when cku fell and fell back (docs/failures/lock-sense-real-edges.md). It changes level once in
*   every window in which the UP channel clocked, i.e. the comparison was made and the flags were
*   sampled, and holds between windows. A sense that never clocks (no sel: divider stalled,
*   injection off; no reference edge) leaves it where it was, and the detector counts such a
*   cycle as bad (rtl/rotrak_lockdet.sv): flags that are merely left at 0 never read as good
*   (docs/failures/lock-sense-stopped-comparisons.md). On cku, not ckd: a window with up and no
*   dn sets ld_up anyway (bad), one with no up leaves ld_cmp still (bad), so cku suffices.
* Override Npov (1 fin, 20 nm, as in the first cut): while ld_up = 1 (qu low) it holds qd high,
*   i.e. clears ld_dn. Why: when fb comes late, dn is the later and slower PFD edge, and at ss
*   with the doubled wire loads the DN clock came after sel had fallen and read a stale 1 beside
*   ld_up = 1 (docs/failures/lock-sense-dn-clock.md). A ring so late that fb does not rise while
*   sel is high gives no DN clock at all; ld_up is 1 then and the override clears the stale ld_dn.
*   When the DN flop samples a 1 while ld_up is still 1 from the cycle before, its stage 3 fights
*   the override until the UP flop samples 0; ckd stays high until sel falls, so stage 3 wins then.
* Sizes not named above (the precharge and feedback devices, the flops' devices: 1 or 2 fins,
*   rvt): the reason is not recorded.
* Known limit: the flags of the first injection after power-up are whatever the keepers start in
*   (the detector blanks 4 cycles).
* Device count: 2 x 23 + 1 + 13 = 60 (per channel latch 4, chain 6, TSPC 9, output inverter 2,
*   keeper 2; override 1; comparison sign 13), over the aim of about 30: the latch's feedback (2)
*   and the three-inverter clock (6) are what makes the sample robust at ss.
*
* Measured (thresholds, stickiness and flag timing at every corner and with the doubled wire
* loads, the first cut's thresholds, the load on the PFD + pump pair; the commands; the figures
* that these comments once held): docs/failures/lock-sense-design-runs.md (ideal edges, the cut
* before Cmd); with real edges, the zero-charge point and ld_cmp: docs/failures/lock-sense-real-edges.md.

.subckt lock_sense vdd vss ref fb sel up dn ld_up ld_dn ld_cmp
* ======== UP channel: up seen (gu), its clock cku, a flop sampling gd (dn seen)
Npcu gu  sel vdd vdd pmos_rvt l=20n nfin=1
Nncu gu  up  vss vss nmos_slvt l=20n nfin=2
Nfau gu  mu  fu  vss nmos_rvt l=20n nfin=1
Nfbu fu  sel  vss  vss nmos_rvt l=20n nfin=1
Cw_fu fu vss {cwire}
Npi1u mu  gu  vdd vdd pmos_slvt l=20n nfin=1
Nni1u mu  gu  vss vss nmos_slvt l=20n nfin=1
Cmu  mu  vss {0.6f*cscale}
Npi2u nu  mu  vdd vdd pmos_slvt l=20n nfin=1
Nni2u nu  mu  vss vss nmos_slvt l=20n nfin=1
Npi3u cku nu  vdd vdd pmos_slvt l=20n nfin=2
Nni3u cku nu  vss vss nmos_slvt l=20n nfin=2
Np1u au1 gd  vdd vdd pmos_rvt l=20n nfin=2
Np2u au  cku au1 vdd pmos_rvt l=20n nfin=2
Nn1u au  gd  vss vss nmos_rvt l=20n nfin=1
Np3u bu  cku vdd vdd pmos_rvt l=20n nfin=1
Nn2u bu  au  bu1 vss nmos_rvt l=20n nfin=2
Nn3u bu1 cku vss vss nmos_rvt l=20n nfin=2
Np4u qu  bu  vdd vdd pmos_rvt l=20n nfin=1
Nn4u qu  bu  qu1 vss nmos_rvt l=20n nfin=1
Nn5u qu1 cku vss vss nmos_rvt l=20n nfin=1
Np6u ld_up qu vdd vdd pmos_rvt l=20n nfin=1
Nn6u ld_up qu vss vss nmos_rvt l=20n nfin=1
Np7u qu  ld_up vdd vdd pmos_rvt l=300n nfin=1
Nn7u qu  ld_up vss vss nmos_rvt l=300n nfin=1
Cw_gu gu vss {cwire}
Cw_mu mu vss {cwire}
Cw_nu nu vss {cwire}
Cw_cku cku vss {cwire}
Cw_au au vss {cwire}
Cw_bu bu vss {cwire}
Cw_qu qu vss {cwire}
Cw_au1 au1 vss {cwire}
Cw_bu1 bu1 vss {cwire}
Cw_qu1 qu1 vss {cwire}
* ======== DN channel: dn seen (gd), its clock ckd, a flop sampling gu (up seen)
Npcd gd  sel vdd vdd pmos_rvt l=20n nfin=1
Nncd gd  dn  vss vss nmos_slvt l=20n nfin=2
Nfad gd  md  fd  vss nmos_rvt l=20n nfin=1
Nfbd fd  sel  vss  vss nmos_rvt l=20n nfin=1
Cw_fd fd vss {cwire}
Npi1d md  gd  vdd vdd pmos_slvt l=20n nfin=2
Nni1d md  gd  vss vss nmos_slvt l=20n nfin=2
Cmd  md  vss {1.1f*cscale}
Npi2d nd  md  vdd vdd pmos_slvt l=20n nfin=2
Nni2d nd  md  vss vss nmos_slvt l=20n nfin=2
Npi3d ckd nd  vdd vdd pmos_slvt l=20n nfin=2
Nni3d ckd nd  vss vss nmos_slvt l=20n nfin=2
Np1d ad1 gu  vdd vdd pmos_rvt l=20n nfin=2
Np2d ad  ckd ad1 vdd pmos_rvt l=20n nfin=2
Nn1d ad  gu  vss vss nmos_rvt l=20n nfin=1
Np3d bd  ckd vdd vdd pmos_rvt l=20n nfin=1
Nn2d bd  ad  bd1 vss nmos_rvt l=20n nfin=2
Nn3d bd1 ckd vss vss nmos_rvt l=20n nfin=2
Np4d qd  bd  vdd vdd pmos_rvt l=20n nfin=1
Nn4d qd  bd  qd1 vss nmos_rvt l=20n nfin=1
Nn5d qd1 ckd vss vss nmos_rvt l=20n nfin=1
Np6d ld_dn qd vdd vdd pmos_rvt l=20n nfin=1
Nn6d ld_dn qd vss vss nmos_rvt l=20n nfin=1
Np7d qd  ld_dn vdd vdd pmos_rvt l=300n nfin=1
Nn7d qd  ld_dn vss vss nmos_rvt l=300n nfin=1
Cw_gd gd vss {cwire}
Cw_md md vss {cwire}
Cw_nd nd vss {cwire}
Cw_ckd ckd vss {cwire}
Cw_ad ad vss {cwire}
Cw_bd bd vss {cwire}
Cw_qd qd vss {cwire}
Cw_ad1 ad1 vss {cwire}
Cw_bd1 bd1 vss {cwire}
* ======== override: ld_up = 1 (qu low) holds qd high, i.e. clears ld_dn
Npov qd  qu  vdd vdd pmos_rvt l=20n nfin=1
Cw_qd1 qd1 vss {cwire}
* ======== comparison sign: TSPC toggle on cku (d = qc), ld_cmp = NOT qc, keeper on qc
Np1c ac1 qc  vdd vdd pmos_rvt l=20n nfin=1
Np2c ac  cku ac1 vdd pmos_rvt l=20n nfin=1
Nn1c ac  qc  vss vss nmos_rvt l=20n nfin=1
Np3c bc  cku vdd vdd pmos_rvt l=20n nfin=1
Nn2c bc  ac  bc1 vss nmos_rvt l=20n nfin=2
Nn3c bc1 cku vss vss nmos_rvt l=20n nfin=2
Np4c qc  bc  vdd vdd pmos_rvt l=20n nfin=2
Nn4c qc  bc  qc1 vss nmos_rvt l=20n nfin=2
Nn5c qc1 cku vss vss nmos_rvt l=20n nfin=2
Np6c ld_cmp qc vdd vdd pmos_rvt l=20n nfin=1
Nn6c ld_cmp qc vss vss nmos_rvt l=20n nfin=1
Np7c qc  ld_cmp vdd vdd pmos_rvt l=300n nfin=1
Nn7c qc  ld_cmp vss vss nmos_rvt l=300n nfin=1
Cw_ac ac vss {cwire}
Cw_ac1 ac1 vss {cwire}
Cw_bc bc vss {cwire}
Cw_bc1 bc1 vss {cwire}
Cw_qc qc vss {cwire}
Cw_qc1 qc1 vss {cwire}
.ends lock_sense
