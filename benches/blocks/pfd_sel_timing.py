"""pfd_sel_timing: the PFD's DN arming and the select gate's xb in the core's timing, one injected
run a corner (a short form of the hand-back bench).

Run by signoff as the command bench `pfd_sel_timing` of benches/design.toml (signoff sim
benches/design.toml pfd_sel_timing --corner C --at ndiv=24 [-D wire_ff=0.30]), from the project's
root. The deck is the hand-back bench's (benches/handback.py: refbuf, the ring, the divider, the
select gate, the PFD, the output buffer, the reference through the clock buffer's resistance, the
control from an ideal source): its band search and free runs, then one injected run
(handback.Bench.injected) at the control where the free ring runs at the target, with the slow
control SLOW_PCT slow at its end. No search for e_k = 0: the cycles are those of a ring near lock
(e_ps, the measured cycles' mean e_k, says how near). From that run, handback.window_timing and
timing_figures: the window's slack at refc in the measured cycles and the slow one, the DN cell's
arming (fi's fall through the NMOS threshold after sel's rise, v(da) at sel's rise, dbi's droop
before the compared edge) and xb's hold after y's fall.

Prints (name = number): band, vctrl_v, e_ps, slack_ps, slow_slack_ps and handback.timing_figures'
figures, sim_runs, sim_minutes, trap_retries. Exits non-zero when ngspice fails or stops short, a
measured cycle does not hold N periods, or a measure fails.
"""
from __future__ import annotations

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import handback as hb  # noqa: E402
from lib import lockmeas  # noqa: E402
from lib import spice  # noqa: E402


def main():
    b, log, _ = hb.start("pfd_sel_timing.txt")
    fc = hb.free_controls(b, log)
    v0 = fc["v0"]
    d, tm = b.injected("inj0", fc["band"], fc["v_fast"], v0, v0 + fc["v_slow_off"])
    _, _, cyc = b.cycles(d)
    kf = hb.window(cyc, tm["t_m0"], tm["t_m1"])
    if kf.size != hb.MEAS_CYCLES or np.any(cyc.count[kf] != b.ndiv):
        raise spice.SimError(f"{kf.size} measured cycles, counts {cyc.count[kf]} (not {b.ndiv} "
                             "each)")
    ks = hb.window(cyc, tm["t_slow"], tm["tstop"])
    if ks.size != hb.SLOW_CYCLES:
        raise spice.SimError(f"slow part: {ks.size} cycles, not {hb.SLOW_CYCLES}")
    wt = hb.window_timing(d, cyc, kf, ks[-1], hb.nmos_vth(b.work, log), b.vdd, b.target)
    figures = {"band": fc["band"], "vctrl_v": v0, "e_ps": float(np.mean(cyc.e[kf])) * 1e12,
               "slack_ps": wt["slack_f"] * 1e12, "slow_slack_ps": wt["slack_s"] * 1e12,
               **hb.timing_figures(wt), "sim_runs": b.runs, "sim_minutes": b.sim_s / 60}
    for k_, v_ in figures.items():
        print(f"{k_} = {v_:.6g}")
    print(f"trap_retries = {spice.trap_retries()}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, lockmeas.LockMeasError) as e:
        print(f"pfd_sel_timing bench failed: {e}", file=sys.stderr)
        sys.exit(1)
