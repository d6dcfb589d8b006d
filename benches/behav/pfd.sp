* pfd (behavioural, XSPICE): vdd vss ref fb sel up upb dn dnb
* Two D flip-flops with D = 1: UP clocked by (ref AND sel), DN by (fb AND sel); both reset once both
* are high, through a reset delay (td_rst, 10 ps, so that neither pulse is shorter than it: no dead
* zone), and held reset while sel is low. upb and dnb are the complements.
* The clock gates (ref AND sel, fb AND sel) take 6 ps, longer than the 4 ps from sel to the release
* of the reset (inverter and OR gate), so that an input already high when sel rises still clocks its
* flip-flop at the rising edge of sel, as the architecture page asks ("a reference edge before sel
* gives UP from it"). With 2 ps clock gates that edge came while the flip-flop was still held reset
* and was lost (failure note "behavioural PFD: an edge before sel is lost").
.subckt pfd vdd vss ref fb sel up upb dn dnb
aadc [ref fb sel vdd] [dref dfb dsel dhi] pf_adc
acu [dref dsel] dcu pf_and
acd [dfb dsel] dcd pf_and
aboth [dup ddn] dboth pf_andrst
aseln dsel dseln pf_inv
arst [dboth dseln] drst pf_or
aup dhi dcu null drst dup dupb pf_dff
adn dhi dcd null drst ddn ddnb pf_dff
adac [dup dupb ddn ddnb] [up upb dn dnb] pf_dac
.model pf_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=2p fall_delay=2p)
.model pf_dac dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)
.model pf_inv d_inverter(rise_delay=2p fall_delay=2p)
.model pf_and d_and(rise_delay=6p fall_delay=2p)
.model pf_andrst d_and(rise_delay=10p fall_delay=1p)
.model pf_or d_or(rise_delay=2p fall_delay=2p)
.model pf_dff d_dff(clk_delay=2p set_delay=2p reset_delay=2p rise_delay=2p fall_delay=2p)
.ends pfd
