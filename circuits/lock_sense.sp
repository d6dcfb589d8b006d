* lock_sense: lock-sense flags of rotrak (ports: vdd vss ref fb sel up dn ld_up ld_dn)
*
* Function (session interface, "lock_sense ports"): in each injection cycle the UP channel samples
* the PFD's `up` a fixed delay D after the rising edge of (ref AND sel), the DN channel samples `dn`
* the same way after the rising edge of (fb AND sel). ld_up = 1: up was still high then, i.e. the
* reference led by more than the lock tolerance; ld_dn = 1: dn was, the reference lagged. A PFD
* pulse is the input time difference plus the reset pulse (about 20 ps, pfd.sp), so the flag is set
* for |error| > D - (PFD set delay) - (reset pulse) - (flop set-up); D is trimmed for about 10 ps.
* The flags change about 100 ps after the gated edge and hold (statically) until the next sample.
*
* Topology, per channel (UP shown; DN is the same with fb, dn, ld_dn):
*   gu  : the gated edge, latched. N(ref)-N(sel) pull gu low at the rising edge of (ref AND sel);
*         only P(ref) pulls it back up, so gu stays low until ref falls (2 ns later), also after
*         sel has fallen (gu then floats low; a leak can only end the clock pulse early, after the
*         sample). For DN the pull-up is P(fb)-P(ref) in series: gd stays low until both fb and ref
*         are low, and the pull-up never fights the set when fb rises before ref.
*         Why latched: sel falls about 70 ps after the reference edge at N = 24 and D, set by a
*         capacitor, grows at ss; with a plain NAND(ref, sel) the clock pulse ended with sel and
*         was swallowed at ss (no flag was ever sampled; block bench, ss, 2026-12-19).
*   Cdu on gu and the clock inverter gu -> cku (2 fins: it drives the flop's four clock gates with
*         a sharp edge) set D: cku rises D after the gated edge.
*   a 9-device positive-edge TSPC flop (the divider's kind) on cku with d = up:
*         stage 1  au = NOT up while cku is low (P(up)-P(cku) / N(up));
*         stage 2  bu precharged while cku is low, discharged at the cku rising edge iff au is high,
*                  so bu = the sampled up;
*         stage 3  qu = NOT bu while cku is high (P(bu) / N(bu)-N(cku)).
*   ld_up = NOT qu (output inverter: the port never touches a dynamic node), and a weak keeper
*         (ld_up -> qu, l = 300 nm) that holds qu statically while cku is low: the flop's clock is
*         low for the 2 ns while ref is low, and stage 3 floats then.
*   Only qu floats while cku is low; au (stage 1 transparent) and bu (precharged) are driven then,
*   so the keeper on qu is all the static hold needs.
* Override Npov: while ld_up = 1 (qu low) it pulls qd high, i.e. clears ld_dn. Why: a ring so
*   slow that fb rises after sel has fallen gives no DN sample, and the DN flop would keep a stale
*   1 from an earlier cycle; ld_up is set then. (Before the gated edge was latched, the DN clock
*   was also swallowed for fb only 25 ps late, docs/failures/lock-sense-dn-clock.md.) When the DN
*   channel samples a 1 while ld_up is still 1 (fb early after a cycle with ref early), the DN
*   flop's stage 3 fights the override until the UP channel samples, |error| later, while ckd is
*   still high: the bench's hold runs cover both orders.
* Sizes: gate and flop data inputs 1 fin (up and dn each see 1 + 1 fins; ref sees 1 + 1 and 1,
* fb 1 + 1, sel 1 + 1); stage 2 pull-down 2 fins (bu falls fast, which keeps stage 3's output dip short);
* stage 3 and output 1 fin; keepers 1 fin at l = 300 nm (weak against stage 3's 20 nm devices);
* override 1 fin at 20 nm (it must beat the DN keeper's pull-down; a 300 nm override did not
* clear ld_dn, a 60 nm one did but in 174 ps, a 20 nm one in about 120 ps; block bench, tt,
* 2026-12-19). Delay capacitors: Cdu 1.9 fF, Cdd 2.25 fF (the DN channel needs more: dn comes one
* stage later out of the PFD than up, so its pulse ends later).
* Device count: 18 + 19 + 1 = 38 (gated-edge latch 3 (UP) or 4 (DN), clock inverter 2, TSPC 9,
* output inverter 2, keeper 2; override 1). Over the aim of about 30: the static hold (keeper and
* output inverter, 8 devices) is needed for the time between injections.
*
* Measured (benches/blocks/lock_sense.sp: the real PFD in front, ideal 10 ps edges, sel from 35 ps
* before to 70 ps after the reference edge as at N = 24, 2026-12-19; thresholds are the fb-minus-
* ref time at which the flag flips, mean of the two starting states, "sticky" the difference
* between them: the flag keeps its old value inside it):
*   tt: ld_up above +10.78 ps (sticky 0.16 ps), ld_dn below -11.88 ps (sticky 0.16 ps); the
*       flags change 95 to 116 ps after the reference edge and held through 4 ns with sel low.
*       (Before the gated edge was latched: +9.84 / -10.23 ps, sticky 2.0 / 1.9 ps.)
*   ss: ld_up above +28.8 ps, ld_dn below -24.3 ps, but ld_dn also reads 1 at dt = 0, and the
*       hold runs at +-25 ps lie inside these thresholds (docs/failures/lock-sense-ss.md).
*   ff: ld_up above +3.67 ps (sticky 0 ps), ld_dn below -4.38 ps (sticky 0.16 ps); changes 71 to
*       89 ps after the reference edge; held through 4 ns with sel low.
* Load on the PFD + pump pair (a scratch copy of benches/blocks/pfd_cpump.sp, code 17 only, with
* lock_sense on up and dn; tt, 2026-12-19; run with the NAND gating, whose devices on up and dn
* are the same as now): input time difference for zero net charge -0.674 ps
* without it (the bench's own figure) and -1.224 ps with it; slope 8.789 / 8.849 uA; worst
* deviation from the line 0.44 / 0.54 ps. In the mismatch bench's ring slice (nominal, tt) the
* block moved the zero-charge time by -0.75 ps and the slice's static phase error by -0.63 ps.
* Known limits: a ring so slow that fb does not rise while sel is high gives no DN sample (ld_dn
* is then cleared by the override, since ld_up is set); the flags of the first injection after
* power-up are whatever the keepers start in.
.subckt lock_sense vdd vss ref fb sel up dn ld_up ld_dn
* ======== UP channel: samples up at D after the rising edge of (ref AND sel)
Npga gu  ref vdd vdd pmos_rvt l=20n nfin=1
Nnga gu  ref gu1 vss nmos_rvt l=20n nfin=1
Nngb gu1 sel vss vss nmos_rvt l=20n nfin=1
Cdu  gu  vss {1.9f*cscale}
Npck cku gu  vdd vdd pmos_rvt l=20n nfin=2
Nnck cku gu  vss vss nmos_rvt l=20n nfin=2
Np1u au1 up  vdd vdd pmos_rvt l=20n nfin=1
Np2u au  cku au1 vdd pmos_rvt l=20n nfin=1
Nn1u au  up  vss vss nmos_rvt l=20n nfin=1
Np3u bu  cku vdd vdd pmos_rvt l=20n nfin=1
Nn2u bu  au  bu1 vss nmos_rvt l=20n nfin=2
Nn3u bu1 cku vss vss nmos_rvt l=20n nfin=2
Np4u qu  bu  vdd vdd pmos_rvt l=20n nfin=1
Nn4u qu  bu  qu1 vss nmos_rvt l=20n nfin=1
Nn5u qu1 cku vss vss nmos_rvt l=20n nfin=1
Np6u ld_up qu vdd vdd pmos_rvt l=20n nfin=1
Nn6u ld_up qu vss vss nmos_rvt l=20n nfin=1
Np7u qu ld_up vdd vdd pmos_rvt l=300n nfin=1
Nn7u qu ld_up vss vss nmos_rvt l=300n nfin=1
* ======== DN channel: samples dn at D after the rising edge of (fb AND sel)
Npgc gdp fb  vdd vdd pmos_rvt l=20n nfin=1
Npgd gd  ref gdp vdd pmos_rvt l=20n nfin=1
Nngc gd  fb  gd1 vss nmos_rvt l=20n nfin=1
Nngd gd1 sel vss vss nmos_rvt l=20n nfin=1
Cdd  gd  vss {2.25f*cscale}
Npcd ckd gd  vdd vdd pmos_rvt l=20n nfin=2
Nncd ckd gd  vss vss nmos_rvt l=20n nfin=2
Np1d ad1 dn  vdd vdd pmos_rvt l=20n nfin=1
Np2d ad  ckd ad1 vdd pmos_rvt l=20n nfin=1
Nn1d ad  dn  vss vss nmos_rvt l=20n nfin=1
Np3d bd  ckd vdd vdd pmos_rvt l=20n nfin=1
Nn2d bd  ad  bd1 vss nmos_rvt l=20n nfin=2
Nn3d bd1 ckd vss vss nmos_rvt l=20n nfin=2
Np4d qd  bd  vdd vdd pmos_rvt l=20n nfin=1
Nn4d qd  bd  qd1 vss nmos_rvt l=20n nfin=1
Nn5d qd1 ckd vss vss nmos_rvt l=20n nfin=1
Np6d ld_dn qd vdd vdd pmos_rvt l=20n nfin=1
Nn6d ld_dn qd vss vss nmos_rvt l=20n nfin=1
Np7d qd ld_dn vdd vdd pmos_rvt l=300n nfin=1
Nn7d qd ld_dn vss vss nmos_rvt l=300n nfin=1
* ======== override: ld_up = 1 (qu low) clears ld_dn
Npov qd  qu  vdd vdd pmos_rvt l=20n nfin=1
* ======== wire loads
Cw_gu  gu  vss {cwire}
Cw_gu1 gu1 vss {cwire}
Cw_cku cku vss {cwire}
Cw_au1 au1 vss {cwire}
Cw_au  au  vss {cwire}
Cw_bu  bu  vss {cwire}
Cw_bu1 bu1 vss {cwire}
Cw_qu  qu  vss {cwire}
Cw_qu1 qu1 vss {cwire}
Cw_gd  gd  vss {cwire}
Cw_gdp gdp vss {cwire}
Cw_gd1 gd1 vss {cwire}
Cw_ckd ckd vss {cwire}
Cw_ad1 ad1 vss {cwire}
Cw_ad  ad  vss {cwire}
Cw_bd  bd  vss {cwire}
Cw_bd1 bd1 vss {cwire}
Cw_qd  qd  vss {cwire}
Cw_qd1 qd1 vss {cwire}
.ends lock_sense
