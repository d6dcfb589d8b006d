"""Acquisition bench: the whole transistor loop started from a band preset off the one that the
sequencer would choose, at tt.

    .venv/bin/python benches/acq.py --ndiv 16|24 --band B --code C [--after-ns 250] [--run DIR]

From the project's root. The deck is the loop bench's (benches/loop.py, built by the functions of
benches/behav/run_behav.py with every block swapped to its transistors: the full rotrak_core):
ideal 250 MHz pulse reference, filter forced to mid until the release at 20 ns, trap, 2 ps max
step throughout (no fine-step part, so no spur, power or static phase figures are taken), run to
--after-ns after the release. The band and pump codes are given: the loop bench prints the ones
that the sequencer's rule gives (preset_band, preset_code), and this bench is run with the band
one or more codes off it, which is what a band search that is off by a code at a corner, or a
ring that has drifted, would hand the loop.

It prints `locked` (the specification's criterion, benches/lib/lockmeas.py), `lock_time_ns`,
`early_ref_cycles` (injections, after the release, whose reference edge came before `sel` rose:
the select window's slow side, docs/architecture.md, "Ring and injection timing"), the cycle
of the last of them, `max_abs_e_last_20_ps` and `sim_minutes`, and writes cycles.csv and lock.png
in the run folder (default /tmp/acq/nN_bB; it must lie outside the work tree). Exits 1 when ngspice
fails or stops short, or a measure fails. ngspice runs with one thread; header: ASAP7 TT, 0.70 V,
25 C, R and C x1.00, cwire 0.15 fF (run_behav.py's).
"""
import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
PROJECT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "behav"))
import loop  # noqa: E402
import run_behav  # noqa: E402
from lib import lockmeas, spice  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--ndiv", type=int, choices=(16, 24), required=True)
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--code", type=int, required=True)
    ap.add_argument("--after-ns", type=float, default=250.0)
    ap.add_argument("--run", default=None)
    a = ap.parse_args()
    if not (0 <= a.band <= 31 and 1 <= a.code <= 63):
        ap.error("band 0..31, code 1..63")
    folder = os.path.abspath(a.run or f"/tmp/acq/n{a.ndiv}_b{a.band}")
    if folder.startswith(PROJECT + os.sep):
        ap.error("the run folder must lie outside the work tree")
    run_behav.prepare(folder, list(run_behav.BLOCKS))
    vdd = run_behav.VDD
    data, tstop, wall = run_behav.closed_loop(folder, a.band, a.code, a.ndiv, a.after_ns, False)
    t = data["time"]
    t_rel = loop.RELEASE_NS * 1e-9
    res = lockmeas.analyse(t, data["v(clk_out)"], data["v(ref)"], -data["i(vdd)"], vdd, a.ndiv,
                           t_rel, t_stop=tstop)
    cyc, lk = res["cycles"], res["lock"]
    # early reference: the reference's rising edge (mid-supply) before sel's rising edge of the
    # same injection (sel rising within the 1 ns after the reference edge)
    tr = lockmeas.rising_crossings(t, data["v(ref)"], vdd / 2)
    ts = lockmeas.rising_crossings(t, data["v(xcore.sel)"], vdd / 2)
    early = []
    for k, r in enumerate(tr):
        if r < t_rel:
            continue
        late_sel = ts[(ts > r) & (ts < r + 1e-9)]
        if len(late_sel):
            early.append(k)
    with open(os.path.join(folder, "cycles.csv"), "w") as f:
        f.write("# reference cycles: t_ref_ns, e_ps, count\n")
        for k in range(len(cyc)):
            f.write(f"{cyc.t_ref[k] * 1e9:.4f},{cyc.e[k] * 1e12:.4f},{cyc.count[k]:.0f}\n")
    loop.plot_lock(folder, "tt", a.ndiv, t, data["v(xcore.vctrl)"], cyc, lk, t_rel,
                   title=f"rotrak closed loop, transistors, tt, N = {a.ndiv}, band {a.band}, "
                   f"code {a.code}", name="lock.png")
    after = cyc.t_begin >= t_rel
    figures = [("locked", f"{lk.locked}" + ("" if lk.locked else f" ({lk.reason})"))]
    if lk.lock_time is not None:
        figures.append(("lock_time_ns", f"{lk.lock_time * 1e9:.2f}"))
    figures.append(("early_ref_cycles", f"{len(early)}"))
    if early:
        figures.append(("last_early_ref_ns", f"{(tr[early[-1]] - t_rel) * 1e9:.1f}"))
    figures += [("max_abs_e_last_20_ps", f"{np.max(np.abs(cyc.e[after][-20:])) * 1e12:.3f}"),
                ("vctrl_end_v", f"{data['v(xcore.vctrl)'][-1]:.4f}"),
                ("sim_minutes", f"{wall / 60:.2f}")]
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (spice.SimError, lockmeas.LockMeasError) as e:
        raise SystemExit(f"acq failed: {e}")
    sys.exit(status)
