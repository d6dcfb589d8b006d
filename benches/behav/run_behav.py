"""Run the behavioural rotrak loop (benches/behav/loop_tb.sp) in a mode and measure it.

    .venv/bin/python benches/behav/run_behav.py --ndiv 16 --err -3 [--err -1.5 ...] [--run DIR]

Steps, all by simulation of the behavioural core (benches/behav/rotrak_core.sp):
1. Band placement. The ring free-runs (inj_en = 0) with vctrl held at fmid (0.40 V) at band code 0
   with two values of the fixed stage capacitance; the period is linear in the stage capacitance
   (a current-limited stage), which gives the fixed capacitance and bank unit that put band code 16
   on the target period 1/(N f_ref) with one code = 1.5 % of the target period. Codes 18, 17, 15,
   14 then preset the ring about 3 % and 1.5 % slow and fast; the preset error of the chosen code
   is measured, free-running at fmid, and reported.
2. Pump code, as the loop bench will: Kd = (T(fhi) - T(flo)) / (v_hi - v_lo), the ring free-running
   at the chosen band with flo and fhi forced, code = round(alpha Tref / (|Kd| N x 0.5 uA)).
3. The loop: fmid forced until t_release, then released; inj_en = 1 throughout; run to
   t_release + 900 ns. benches/lib/lockmeas.py measures lock, lock time, e_k, static phase, spur
   and power. Each run writes summary.json, cycles.csv (e_k per cycle) and ek.png in its folder.

ngspice: one thread, trap, 1 ps maximum step; the script exits non-zero when a simulation fails
or stops short of its stop time. Run folders default to /tmp/behav/runs (never the work tree).
"""
import argparse
import json
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", ".."))
from benches.lib import lockmeas  # noqa: E402

VDD = 0.70
FREF = 250e6
ALPHA = 2.0e-5
IU = 0.5e-6
V_LO, V_HI = 0.30 / 0.70 * VDD, 0.50 / 0.70 * VDD
BAND_MID = 16
STEP = 0.015          # period change per band code, relative to the target period
T_RELEASE = 60e-9
T_AFTER = 900e-9
TMAX = "1p"


class SimError(RuntimeError):
    pass


def deck_text(params, outfile, tstop):
    """loop_tb.sp with its .param values replaced, absolute includes, output file and stop time."""
    src = open(os.path.join(HERE, "loop_tb.sp")).read()
    lines = []
    for ln in src.splitlines():
        if ln.startswith(".param"):
            toks = ln.split()[1:]
            new = []
            for tk in toks:
                k, v = tk.split("=", 1)
                new.append(f"{k}={params.pop(k, v)}")
            ln = ".param " + " ".join(new)
        elif ln.startswith(".include"):
            ln = ".include " + os.path.join(HERE, ln.split()[1])
        elif ln.startswith("tran "):
            ln = f"tran 1p {tstop:.6g} 0 {TMAX} uic"
        lines.append(ln.replace("OUTFILE", outfile))
    if params:
        raise KeyError(f"unknown deck parameters {sorted(params)}")
    return "\n".join(lines) + "\n"


def simulate(folder, name, params, tstop):
    """Write and run one deck; return the data columns (dict). Raise SimError on any failure."""
    os.makedirs(folder, exist_ok=True)
    out = os.path.join(folder, name + ".txt")
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    if os.path.exists(out):
        os.remove(out)
    open(deck, "w").write(deck_text(dict(params), out, tstop))
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    text = open(log, errors="replace").read()
    if rc != 0:
        raise SimError(f"{deck}: ngspice exit {rc}")
    for bad in ("timestep too small", "aborted", "error", "singular matrix"):
        if bad in text.lower():
            raise SimError(f"{deck}: '{bad}' in {log}")
    if not os.path.exists(out):
        raise SimError(f"{deck}: no output written")
    with open(out) as fh:
        head = fh.readline().split()
    data = np.loadtxt(out, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 10:
        raise SimError(f"{deck}: too little data")
    if data[-1, 0] < tstop * (1 - 1e-6):
        raise SimError(f"{deck}: stopped at {data[-1, 0]:.4g} s before {tstop:.4g} s")
    return {h: data[:, i] for i, h in enumerate(head)}


def bits(code, n):
    return {i: (code >> i) & 1 for i in range(n)}


def base_params(ndiv, band, code, cfix, cu):
    p = {"nsel": 0 if ndiv == 16 else 1, "cfix": f"{cfix:.6g}", "cu": f"{cu:.6g}"}
    for i, b in bits(band, 5).items():
        p[f"bb{i}"] = b
    for i, b in bits(code, 6).items():
        p[f"cb{i}"] = b
    return p


def free_period(folder, name, ndiv, band, cfix, cu, force):
    """Mean free-running period of clk_out (inj_en = 0, vctrl forced) over 5..35 ns."""
    p = base_params(ndiv, band, 40, cfix, cu)
    p.update(inj=0, fmid_on=int(force == "mid"), flo_on=int(force == "lo"),
             fhi_on=int(force == "hi"), trel="1")
    d = simulate(folder, name, p, 35e-9)
    tc = lockmeas.rising_crossings(d["time"], d["v(clk_out)"], VDD / 2)
    tc = tc[tc > 5e-9]
    if tc.size < 20:
        raise SimError(f"{name}: ring does not oscillate ({tc.size} edges)")
    return float((tc[-1] - tc[0]) / (tc.size - 1))


def place_bands(folder, ndiv):
    t_target = 1.0 / (ndiv * FREF)
    ca, cb = 6e-15, 12e-15
    ta = free_period(folder, "cal_a", ndiv, 0, ca, 0.1e-15, "mid")
    tb = free_period(folder, "cal_b", ndiv, 0, cb, 0.1e-15, "mid")
    g = (tb - ta) / (cb - ca)
    a = ta - g * ca
    cu = STEP * t_target / g
    cfix = (t_target - a) / g - BAND_MID * cu
    return {"t_target": t_target, "cfix": cfix, "cu": cu, "slope_s_per_f": g, "cal": [ta, tb]}


def choose(folder, ndiv, err_pct, bands):
    """Band code for a preset frequency error err_pct; its measured error; Kd and the pump code."""
    n_codes = int(round(-err_pct / 100 / STEP))
    band = BAND_MID + n_codes
    tag = f"b{band}"
    tm = free_period(folder, f"free_{tag}_mid", ndiv, band, bands["cfix"], bands["cu"], "mid")
    tl = free_period(folder, f"free_{tag}_lo", ndiv, band, bands["cfix"], bands["cu"], "lo")
    th = free_period(folder, f"free_{tag}_hi", ndiv, band, bands["cfix"], bands["cu"], "hi")
    kd = (th - tl) / (V_HI - V_LO)
    tref = 1 / FREF
    code = int(round(ALPHA * tref / (abs(kd) * ndiv * IU)))
    if not 1 <= code <= 63:
        raise SimError(f"pump code {code} out of range")
    return {"band": band, "t_mid": tm, "t_lo": tl, "t_hi": th,
            "preset_err_pct": 100 * (bands["t_target"] / tm - 1),
            "kd_s_per_v": kd, "S_per_v": kd / tm, "code": code,
            "alpha_a_per_v": code * IU * abs(kd) * ndiv / tref}


def loop(folder, ndiv, sel, bands):
    p = base_params(ndiv, sel["band"], sel["code"], bands["cfix"], bands["cu"])
    p.update(inj=1, fmid_on=1, trel=f"{T_RELEASE:.6g}")
    tstop = T_RELEASE + T_AFTER
    d = simulate(folder, "loop", p, tstop)
    t = d["time"]
    res = lockmeas.analyse(t, d["v(clk_out)"], d["v(ref)"], -d["i(vdd)"], VDD, ndiv, T_RELEASE,
                           t_stop=tstop)
    cyc = res["cycles"]
    with open(os.path.join(folder, "cycles.csv"), "w") as fh:
        fh.write("# k,t_ref_s,t_begin_s,t_inj_s,e_ps,inj_period_ps,mean_other_ps,count,vctrl_v\n")
        vc = np.interp(cyc.t_inj, t, d["v(x1.vctrl)"])
        for k in range(len(cyc)):
            fh.write(f"{k},{cyc.t_ref[k]:.6e},{cyc.t_begin[k]:.6e},{cyc.t_inj[k]:.6e},"
                     f"{cyc.e[k] * 1e12:.3f},{cyc.inj_period[k] * 1e12:.3f},"
                     f"{cyc.mean_other[k] * 1e12:.3f},{cyc.count[k]:.0f},{vc[k]:.5f}\n")
    lk = res["lock"]
    summary = {"ndiv": ndiv, "band": sel["band"], "code": sel["code"],
               "preset_err_pct": sel["preset_err_pct"], "kd_s_per_v": sel["kd_s_per_v"],
               "locked": lk.locked, "reason": lk.reason,
               "lock_time_ns": None if lk.lock_time is None else lk.lock_time * 1e9,
               "window_ns": None if lk.window is None else [x * 1e9 for x in lk.window],
               "static_phase_ps": None if res["static_phase"] is None else res["static_phase"] * 1e12,
               "spur_dbc": None if res["spur"] is None else res["spur"]["spur_dbc"],
               "spur_cycles": None if res["spur"] is None else res["spur"]["n_cycles"],
               "power_mw": None if res["power"] is None else res["power"] * 1e3,
               "vctrl_end_v": float(d["v(x1.vctrl)"][-1]),
               "sel_pulses": int(lockmeas.rising_crossings(t, d["v(x1.sel)"], VDD / 2).size)}
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
        ax[0].plot(cyc.t_inj * 1e9, cyc.e * 1e12, ".-", ms=3)
        ax[0].axhline(10, color="k", lw=0.5)
        ax[0].axhline(-10, color="k", lw=0.5)
        ax[0].axvline(T_RELEASE * 1e9, color="r", lw=0.5)
        ax[0].set_ylabel("e_k (ps)")
        ax[0].set_ylim(-120, 120)
        ax[1].plot(t[::50] * 1e9, d["v(x1.vctrl)"][::50])
        ax[1].set_ylabel("vctrl (V)")
        ax[1].set_xlabel("t (ns)")
        ax[0].set_title(f"N={ndiv} band {sel['band']} preset {sel['preset_err_pct']:+.2f} %")
        fig.tight_layout()
        fig.savefig(os.path.join(folder, "ek.png"), dpi=90)
    except ImportError:
        pass
    os.remove(os.path.join(folder, "loop.txt"))  # large; the cycles and summary are kept
    return summary


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--ndiv", type=int, choices=(16, 24), required=True)
    ap.add_argument("--err", type=float, action="append", required=True,
                    help="preset ring-frequency error in per cent (repeatable)")
    ap.add_argument("--run", default="/tmp/behav/runs")
    a = ap.parse_args()
    top = os.path.join(a.run, f"n{a.ndiv}")
    os.makedirs(top, exist_ok=True)
    bands = place_bands(os.path.join(top, "cal"), a.ndiv)
    print(f"bands: cfix = {bands['cfix'] * 1e15:.4f} fF, cu = {bands['cu'] * 1e15:.4f} fF", flush=True)
    allres = {"bands": bands, "runs": []}
    for err in a.err:
        folder = os.path.join(top, f"err{err:+.1f}")
        sel = choose(os.path.join(folder, "free"), a.ndiv, err, bands)
        print(f"N={a.ndiv} err {err:+.1f} %: band {sel['band']}, measured preset "
              f"{sel['preset_err_pct']:+.3f} %, Kd = {sel['kd_s_per_v'] * 1e12:.2f} ps/V, "
              f"S = {sel['S_per_v']:.3f} /V, code {sel['code']}", flush=True)
        s = loop(folder, a.ndiv, sel, bands)
        s["requested_err_pct"] = err
        json.dump(s, open(os.path.join(folder, "summary.json"), "w"), indent=1)
        allres["runs"].append(s)
        for k in ("locked", "reason", "lock_time_ns", "static_phase_ps", "spur_dbc", "power_mw",
                  "vctrl_end_v", "sel_pulses"):
            print(f"  {k} = {s[k]}", flush=True)
    json.dump(allres, open(os.path.join(top, "all.json"), "w"), indent=1)


if __name__ == "__main__":
    try:
        main()
    except (SimError, lockmeas.LockMeasError) as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
