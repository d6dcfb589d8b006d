* lock_sense: lock-sense flags of rotrak (ports: vdd vss ref fb sel up dn ld_up ld_dn ld_cmp)
*
* Function (docs/blocks.md, lock_sense): in each injection window the UP channel samples, a fixed
* delay tau after its input rose, whether dn has risen; the DN channel the same with up and dn
* swapped. ld_up = 1: dn came more than about tau after up (the reference led, the ring is late);
* ld_dn = 1: up came more than about tau after dn. Window: about +-10 ps (specification, "in
* lock" on e_k) about the point where the PFD's cells fire together; on this PFD the steering
* pump's zero-charge point lies 2 to 5 ps from it (docs/failures/lock-sense-taps.md, "On main"),
* and the window with it. Read by the lock detector
* (rtl/rotrak_lockdet.sv) as good or bad cycles. ld_cmp changes level once in every window in
* which the UP channel clocked. ref and fb are not used (they keep the blocks page's ports).
*
* Topology.
*   Matched taps: the PFD gives up one inverter after its cell node ubi, and dn one inverter plus
*     an always-on transmission gate after dbi (pfd.sp). The UP channel takes up through a copy
*     of that gate (Ntun, Ntup -> upt), so both channels' inputs are an inverter plus a gate from
*     their cells, with edges of the same kind; the window then centres where the PFD's two cells
*     fire together (up with dnx), not on the gate's delay. A pump whose UP and DN switches both
*     take their drives one stage after up and dnx balances there too; where the pump's own
*     zero-charge point lies off it, the window is off by as much (docs/failures/lock-sense-taps.md).
*   Two identical channels X (U: input upt, samples gd; D: input dn, samples gu):
*   gX   latch node, active low: N(in)-N(sel) pulls it low when its input rises while sel is
*        high; N(mX) beside N(in) holds it low for the rest of the window. After sel has fallen
*        no input can start a clock.
*   mX, nX, ckX: three inverters, a gate load on mX: ckX rises tau after gX falls; ckXb = NOT ckX.
*   a positive-edge TSPC flop (the divider's kind, 9 devices) on ckX with d = gY; qX = 1 when
*        the other channel had been seen at the sample; ldX = NOT qX; a 300 nm keeper on qX.
* Sample before precharge: gY (the node that X's flop samples) is precharged by P(seld) in series
*   with P(mX) || P(ckXb): only once sel has fallen (seld: sel through two inverters) AND channel X
*   has either not started (mX low) or already clocked (ckXb low). A clock started in the window
*   holds off the precharge of what it samples until its own edge has passed. Nothing but the
*   window's input sets gX, so a window without an input never clocks that channel.
* ld_cmp: a TSPC toggle (d = its own qc) on ckub, i.e. on cku's fall, which comes once the window's
*   precharge has run; ld_cmp = NOT qc, 300 nm keeper. It changes once in every window in which cku
*   rose and holds otherwise (no sel, no reference edge: no cku). Clocking it from ckub keeps cku's
*   load equal to ckd's.
* Override Npov: while ld_up = 1 (qu low) it holds qd high (ld_dn = 0): a ring so late that dn
*   never rises in the window leaves the DN flop unclocked, and the override clears its old flag.
*   It sits on the DN flop's storage node, after the sample, so the thresholds do not see it.
*
* Sizes and their reasons:
*   Tap gate Ntun, Ntup rvt 4 + 4 fins, gates tied on: the PFD's dn gate's own sizes, so that its
*     delay and its edge follow the PFD's over the corners.
*   N(in) slvt 4 fins, N(sel) slvt 4 fins (the stack's foot, as wide as the set): a strong pull
*     against gX's small load trips the latch early in its input's rise.
*   N(mX) rvt 1 fin: holds gX low against leakage only.
*   Precharge pmos rvt 1 fin each: gX has the whole time between windows to rise, and 1 fin is
*     the least load on mX, ckXb and seld.
*   Chain slvt 1 fin (mX, nX), the last 2 fins (ckX drives the flop's four clock gates and ckXb).
*     tau, the window's half-width, is set by the load on mX: slvt gates with source and drain on
*     their rails, an nmos of 2 fins and a pmos of 1 (Ncxn, Ncxp), not an ideal capacitor: a gate
*     load moves with the gates that drive it, an ideal one with cscale (+-10 %) on top of them,
*     which widened the window's spread from ff to ss; 2 + 1 fins give half-widths from 7.6 ps
*     (ff, 0.15 fF, the narrowest) to 11.8 ps (ss, 0.30 fF, the widest), both inside 7 .. 13 ps
*     (docs/failures/lock-sense-taps.md).
*     ckXb slvt 2 + 2 fins: it drives the toggle's four clock gates (UP side) and the precharge
*     pmos.
*   Flops (rvt): stage 1 P(d)-P(clk) 2 fins each (a series pair as fast as the 1-fin nmos),
*     stage 2 nmos 2 fins (discharges bu within the clock's rise), the rest 1 fin; the toggle's
*     stage 2 nmos and stage 3 2 fins (it changes state in every window). Keepers 1 fin at
*     l = 300 nm: weak against stage 3. Output inverters 1 + 1 fin (1 fF of logic input).
*   sel inverters slvt 1 + 1 fin (seld drives two 1-fin gates). Npov rvt 1 fin: clears ld_dn
*     within the window.
* Device count: 2 (tap gate) + 2 x 29 (latch 3, precharge 3, chain 6, gate load 2, ckXb 2, flop 9,
*   output 2, keeper 2) + 4 (seld) + 13 (toggle) + 1 (override) = 78.
* Known limit: the flags of the first window after power-up are whatever the keepers start in
*   (the detector blanks 4 cycles).
* Measured: docs/failures/lock-sense-taps.md; the cuts before it: docs/failures/lock-sense-*.md.

.subckt lock_sense vdd vss ref fb sel up dn ld_up ld_dn ld_cmp
* ======== sel delayed by two gates for the precharge
Nsap selx sel  vdd vdd pmos_slvt l=20n nfin=1
Nsan selx sel  vss vss nmos_slvt l=20n nfin=1
Nsbp seld selx vdd vdd pmos_slvt l=20n nfin=1
Nsbn seld selx vss vss nmos_slvt l=20n nfin=1
Cw_selx selx vss {cwire}
Cw_seld seld vss {cwire}
* ======== UP channel: gu (upt seen), cku, a flop sampling gd
* the tap gate: up through a copy of the PFD's dn gate
Ntun upt vdd  up  vss nmos_rvt l=20n nfin=4
Ntup upt vss  up  vdd pmos_rvt l=20n nfin=4
Cw_upt upt vss {cwire}
Nncu gu  upt fu  vss nmos_slvt l=20n nfin=4
Nfau gu  mu  fu  vss nmos_rvt l=20n nfin=1
Nfbu fu  sel vss vss nmos_slvt l=20n nfin=4
Npcu pu  seld vdd vdd pmos_rvt l=20n nfin=1
Npmu gu  md  pu  vdd pmos_rvt l=20n nfin=1
Npku gu  ckdb pu vdd pmos_rvt l=20n nfin=1
Npi1u mu  gu  vdd vdd pmos_slvt l=20n nfin=1
Nni1u mu  gu  vss vss nmos_slvt l=20n nfin=1
Ncun vss mu vss vss nmos_slvt l=20n nfin=2
Ncup vdd mu vdd vdd pmos_slvt l=20n nfin=1
Npi2u nu  mu  vdd vdd pmos_slvt l=20n nfin=1
Nni2u nu  mu  vss vss nmos_slvt l=20n nfin=1
Npi3u cku nu  vdd vdd pmos_slvt l=20n nfin=2
Nni3u cku nu  vss vss nmos_slvt l=20n nfin=2
Npbu ckub cku vdd vdd pmos_slvt l=20n nfin=2
Nnbu ckub cku vss vss nmos_slvt l=20n nfin=2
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
Cw_fu fu vss {cwire}
Cw_pu pu vss {cwire}
Cw_mu mu vss {cwire}
Cw_nu nu vss {cwire}
Cw_cku cku vss {cwire}
Cw_ckub ckub vss {cwire}
Cw_au au vss {cwire}
Cw_au1 au1 vss {cwire}
Cw_bu bu vss {cwire}
Cw_bu1 bu1 vss {cwire}
Cw_qu qu vss {cwire}
Cw_qu1 qu1 vss {cwire}
* ======== DN channel: gd (dn seen), ckd, a flop sampling gu (the same circuit)
Nncd gd  dn  fd  vss nmos_slvt l=20n nfin=4
Nfad gd  md  fd  vss nmos_rvt l=20n nfin=1
Nfbd fd  sel vss vss nmos_slvt l=20n nfin=4
Npcd pd  seld vdd vdd pmos_rvt l=20n nfin=1
Npmd gd  mu  pd  vdd pmos_rvt l=20n nfin=1
Npkd gd  ckub pd vdd pmos_rvt l=20n nfin=1
Npi1d md  gd  vdd vdd pmos_slvt l=20n nfin=1
Nni1d md  gd  vss vss nmos_slvt l=20n nfin=1
Ncdn vss md vss vss nmos_slvt l=20n nfin=2
Ncdp vdd md vdd vdd pmos_slvt l=20n nfin=1
Npi2d nd  md  vdd vdd pmos_slvt l=20n nfin=1
Nni2d nd  md  vss vss nmos_slvt l=20n nfin=1
Npi3d ckd nd  vdd vdd pmos_slvt l=20n nfin=2
Nni3d ckd nd  vss vss nmos_slvt l=20n nfin=2
Npbd ckdb ckd vdd vdd pmos_slvt l=20n nfin=2
Nnbd ckdb ckd vss vss nmos_slvt l=20n nfin=2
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
Cw_fd fd vss {cwire}
Cw_pd pd vss {cwire}
Cw_md md vss {cwire}
Cw_nd nd vss {cwire}
Cw_ckd ckd vss {cwire}
Cw_ckdb ckdb vss {cwire}
Cw_ad ad vss {cwire}
Cw_ad1 ad1 vss {cwire}
Cw_bd bd vss {cwire}
Cw_bd1 bd1 vss {cwire}
Cw_qd qd vss {cwire}
Cw_qd1 qd1 vss {cwire}
* ======== override: ld_up = 1 (qu low) holds qd high, i.e. clears ld_dn
Npov qd  qu  vdd vdd pmos_rvt l=20n nfin=1
* ======== comparison sign: TSPC toggle on ckub (cku's fall), ld_cmp = NOT qc, keeper on qc
Np1c ac1 qc  vdd vdd pmos_rvt l=20n nfin=1
Np2c ac  ckub ac1 vdd pmos_rvt l=20n nfin=1
Nn1c ac  qc  vss vss nmos_rvt l=20n nfin=1
Np3c bc  ckub vdd vdd pmos_rvt l=20n nfin=1
Nn2c bc  ac  bc1 vss nmos_rvt l=20n nfin=2
Nn3c bc1 ckub vss vss nmos_rvt l=20n nfin=2
Np4c qc  bc  vdd vdd pmos_rvt l=20n nfin=2
Nn4c qc  bc  qc1 vss nmos_rvt l=20n nfin=2
Nn5c qc1 ckub vss vss nmos_rvt l=20n nfin=2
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
