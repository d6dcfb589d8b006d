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
*   gu  = NAND(ref, sel), 1-fin devices (light on ref, fb and sel); the delay capacitor Cdu on gu
*         and the clock inverter gu -> cku (2 fins: it drives the flop's four clock gates with a
*         sharp edge) set D: cku rises D after the gated edge, and falls again after sel (or ref)
*         falls, so the flop is clocked once per injection and never between injections.
*   a 9-device positive-edge TSPC flop (the divider's kind) on cku with d = up:
*         stage 1  au = NOT up while cku is low (P(up)-P(cku) / N(up));
*         stage 2  bu precharged while cku is low, discharged at the cku rising edge iff au is high,
*                  so bu = the sampled up;
*         stage 3  qu = NOT bu while cku is high (P(bu) / N(bu)-N(cku)).
*   ld_up = NOT qu (output inverter: the port never touches a dynamic node), and a weak keeper
*         (ld_up -> qu, l = 300 nm) that holds qu statically while cku is low: the flop's clock is
*         low for the whole 4 ns between injections, while stage 3 floats.
*   Only qu floats between injections; au (stage 1 transparent) and bu (precharged) are driven
*   then, so the keeper on qu is all the static hold needs.
* Override Npov: while ld_up = 1 (qu low) it pulls qd high, i.e. clears ld_dn. Why: the DN
*   channel's clock pulse (fb AND sel) is short when fb comes late (sel falls about 70 ps after
*   the reference edge at N = 24) and the delay capacitor swallows it, so with fb more than about
*   15 ps late the DN flop is not clocked and would keep a stale 1 from an earlier cycle. In that
*   case the UP channel is set (its clock, ref AND sel, always lasts until sel falls), and the
*   override clears ld_dn. When the DN channel samples a 1 while ld_up is still 1 (fb early after a
*   cycle with ref early), the DN flop's stage 3 fights the override until the UP channel samples
*   (|error| later, while ckd is still high): the bench's hold runs cover both orders.
*   The UP channel needs no such device: ref AND sel lasts from the reference edge (or sel's rise)
*   until sel falls, at least about 70 ps.
*
* Sizes: NAND and flop data inputs 1 fin (up and dn each see 1 + 1 fins; ref, fb see 1 + 1, sel
* 2 + 2); stage 2 pull-down 2 fins (bu falls fast, which keeps stage 3's output dip short);
* stage 3 and output 1 fin; keepers 1 fin at l = 300 nm (weak against stage 3's 20 nm devices);
* override 1 fin at 20 nm (it must beat the DN keeper's pull-down; a 300 nm override did not
* clear ld_dn, a 60 nm one did but in 174 ps, a 20 nm one in about 120 ps; block bench, tt,
* 2026-12-19). Delay capacitors: Cdu 1.9 fF, Cdd 2.25 fF (the DN channel needs more: dn comes one
* stage later out of the PFD than up, so its pulse ends later).
* Device count: 2 x 19 + 1 = 39 (NAND 4, clock inverter 2, TSPC 9, output inverter 2, keeper 2;
* override 1). Over the aim of about 30: the static hold (keeper and output inverter, 8 devices)
* is needed for the 4 ns between injections.
*
* Known limits: a ring so slow that fb does not rise while sel is high gives no DN sample (ld_dn
* is then cleared by the override, since ld_up is set); the flags of the first injection after
* power-up are whatever the keepers start in.
.subckt lock_sense vdd vss ref fb sel up dn ld_up ld_dn
* ======== UP channel: samples up at D after the rising edge of (ref AND sel)
Npga gu  ref vdd vdd pmos_rvt l=20n nfin=1
Npgb gu  sel vdd vdd pmos_rvt l=20n nfin=1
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
Npgc gd  fb  vdd vdd pmos_rvt l=20n nfin=1
Npgd gd  sel vdd vdd pmos_rvt l=20n nfin=1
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
Cw_gd1 gd1 vss {cwire}
Cw_ckd ckd vss {cwire}
Cw_ad1 ad1 vss {cwire}
Cw_ad  ad  vss {cwire}
Cw_bd  bd  vss {cwire}
Cw_bd1 bd1 vss {cwire}
Cw_qd  qd  vss {cwire}
Cw_qd1 qd1 vss {cwire}
.ends lock_sense
