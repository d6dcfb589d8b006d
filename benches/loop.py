"""loop bench: the whole transistor loop of rotrak, started from preset codes, at one corner and mode.

Run by signoff as the command bench `loop` (signoff sim signoff/rotrak.toml loop --corner tt
--at ndiv=24), from the project's root, with $SIGNOFF_HEADER (models, .temp, .param vdd rscale
cscale cwire ndiv) and $SIGNOFF_NETLIST (the leaf cells) set; it includes circuits/ring.sp and
circuits/rotrak_core.sp itself. It measures everything it needs from the netlist, in this order:

1. The ring at this corner, in the core (injection off, the filter forced to its mid voltage),
   at band codes found by bisection: the band whose frequency at mid control is nearest the
   target N x 250 MHz, as the sequencer will choose it.
2. Kd at that band: the ring period with the control forced low and high (flo, fhi), and the
   control voltage measured there; the pump code that makes alpha = Kp Kd N its design value,
   Kp = Icp / Tref, Icp = code x 0.5 uA.
3. The closed loop: ideal 250 MHz reference, the preset codes, the filter forced to mid until
   the release, then free; trap with a max step of one 200th of the output period for the whole
   run (ngspice keeps one max step per transient), up to `release + ACQ_NS + WINDOW_NS`.
4. From the buffer's output: the per-cycle phase error e_k, the lock criterion, the spur, the
   power and the static phase error, as the specification defines them (benches/lib/lockmeas.py).

It prints locked, spur_dbc, power_mw and static_phase_ps, plus a few figures of its own, and
exits non-zero when ngspice failed or stopped short of its stop time, or a measure failed.
With --plot DIR it also writes the lock transient plot (control voltage and e_k) to DIR.
"""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from lib import spice  # noqa: E402
from lib import lockmeas  # noqa: E402

TREF = 4e-9              # 250 MHz reference period
ALPHA = 2.0e-5           # design value of alpha = Kp Kd N, A/V (docs/architecture.md)
I_LSB = 0.5e-6           # pump DAC step, A
RELEASE_NS = 10.0        # filter forced to mid until then
ACQ_NS = 200.0           # lock must come within 600 ns of the release; this run allows ACQ_NS
WINDOW_NS = 200.0        # and then holds at least this long (the specification asks for 200 ns)
ROOT = os.getcwd()


def bits(value, n, prefix):
    """Voltage sources that set a control bus: prefix0..prefix{n-1} from an integer code."""
    return "\n".join(f"V{prefix}{i} {prefix}{i} 0 {{{'vdd' if (value >> i) & 1 else 0}}}"
                     for i in range(n))


def core_deck(title, band, code, ndiv, controls, tstop, tmax, save, ref_on, extra=""):
    """A deck of rotrak_core with ideal sources. controls: dict of fmid/flo/fhi/inj_en values
    as SPICE source specs (DC values or PWL)."""
    nsel = "{vdd}" if ndiv == 24 else "0"
    ref = ("PULSE(0 {vdd} 2n 10p 10p 1.99n 4n)" if ref_on else "0")
    lines = [f"* {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT}/circuits/ring.sp",
             f".include {ROOT}/circuits/rotrak_core.sp",
             "Vdd vdd 0 {vdd}",
             f"Vref ref 0 {ref}",
             bits(band, 5, "b"),
             bits(code, 6, "c"),
             f"Vnsel nsel 0 {nsel}",
             "Vbias_en bias_en 0 {vdd}",
             "Vrstb rstb 0 PWL(0 0 1n 0 1.01n {vdd})",
             ]
    for name in ("inj_en", "fmid", "flo", "fhi"):
        lines.append(f"V{name} {name} 0 {controls.get(name, '0')}")
    lines += [
        "Xcore vdd 0 ref clk_out div b0 b1 b2 b3 b4 c0 c1 c2 c3 c4 c5 nsel inj_en bias_en fmid flo"
        " fhi rstb rotrak_core",
        "Cload clk_out 0 20f",
        "Cdiv div 0 1f",
        # start the ring from an unbalanced state (the DC point of a ring is its metastable point)
        ".ic v(xcore.fb)=0",
        extra,
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {save}",
        f"tran 1p {tstop:.6e} 0 {tmax:.4e}",
        "write out.raw",
        ".endc",
        ".end", ""]
    return "\n".join(lines)


def run_core(name, **kw):
    work = os.path.join(os.environ["SIGNOFF_DIR"], name)
    os.makedirs(work, exist_ok=True)
    deck = os.path.join(work, name + ".sp")
    with open(deck, "w") as f:
        f.write(core_deck(name, **kw))
    spice.run(deck)
    raw = os.path.join(work, "out.raw")
    if not os.path.exists(raw):
        raise spice.SimError(f"{name}: no raw file written")
    data = spice.read_raw(raw)
    spice.check_reached(data["time"], kw["tstop"], name)
    return data


def free_run(band, ndiv, force, vdd):
    """Free-running ring in the core (inj_en = 0), control forced by `force` (fmid/flo/fhi).
    Returns (frequency in Hz, mean control voltage)."""
    tstop = 6e-9
    data = run_core(f"free_b{band}_{force}", band=band, code=0, ndiv=ndiv,
                    controls={force: "{vdd}", "inj_en": "0"}, tstop=tstop, tmax=2e-12,
                    save="v(clk_out) v(xcore.vctrl)", ref_on=False)
    t, v = data["time"], data["v(clk_out)"]
    ups = lockmeas.rising_crossings(t, v, vdd / 2)
    ups = ups[ups > 2e-9]          # after the start-up transient
    if len(ups) < 6:
        raise spice.SimError(f"free run band {band} {force}: only {len(ups)} output edges")
    freq = (len(ups) - 1) / (ups[-1] - ups[0])
    sel = t > 2e-9
    vc = float(np.mean(data["v(xcore.vctrl)"][sel]))
    return freq, vc


def pick_band(ndiv, vdd, log):
    """Bisection over the 32 codes (code 0 fastest) for the band nearest the target at mid."""
    target = ndiv / TREF
    cache = {}

    def f(b):
        if b not in cache:
            cache[b] = free_run(b, ndiv, "fmid", vdd)[0]
            log(f"band {b:2d} at mid control: {cache[b] / 1e9:.4f} GHz")
        return cache[b]

    lo, hi = 0, 31
    if f(lo) < target or f(hi) > target:
        raise spice.SimError(f"target {target / 1e9:.3f} GHz outside the bands at mid "
                             f"({f(hi) / 1e9:.3f} to {f(lo) / 1e9:.3f} GHz)")
    while hi - lo > 1:                     # invariant: f(lo) >= target > f(hi)
        mid = (lo + hi) // 2
        if f(mid) >= target:
            lo = mid
        else:
            hi = mid
    best = min((lo, hi), key=lambda b: abs(math.log(f(b) / target)))
    return best, f(best)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--plot", help="folder for the lock-transient PNG")
    args = ap.parse_args()
    spice.env_corner()
    ndiv = int(os.environ.get("SIGNOFF_NDIV", "0"))
    if ndiv not in (16, 24):
        raise spice.SimError(f"SIGNOFF_NDIV must be 16 or 24, not {ndiv}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    logf = open(os.path.join(os.environ["SIGNOFF_DIR"], "loop_bench.txt"), "w")

    def log(msg):
        print(msg)
        logf.write(msg + "\n")
        logf.flush()

    target = ndiv / TREF
    log(f"loop bench, corner {corner}, N {ndiv}, target {target / 1e9:.3f} GHz")
    band, fband = pick_band(ndiv, vdd, log)
    flo, vlo = free_run(band, ndiv, "flo", vdd)
    fhi, vhi = free_run(band, ndiv, "fhi", vdd)
    kd = (1 / fhi - 1 / flo) / (vhi - vlo)           # s/V, negative: higher control, faster
    code = int(round(ALPHA * TREF / (abs(kd) * ndiv * I_LSB)))
    code = min(max(code, 1), 63)
    log(f"preset band {band} ({fband / 1e9:.4f} GHz at mid, error "
        f"{100 * (fband / target - 1):+.2f} %), Kd {kd * 1e12:.1f} ps/V between "
        f"{vlo:.3f} and {vhi:.3f} V, pump code {code}")

    tper = 1 / target
    tmax = tper / 200
    t_rel = RELEASE_NS * 1e-9
    tstop = t_rel + (ACQ_NS + WINDOW_NS) * 1e-9
    fmid = f"PWL(0 {{vdd}} {t_rel:.4e} {{vdd}} {t_rel + 10e-12:.4e} 0)"
    data = run_core("closed", band=band, code=code, ndiv=ndiv,
                    controls={"fmid": fmid, "inj_en": "{vdd}"}, tstop=tstop, tmax=tmax,
                    save="v(clk_out) v(ref) i(vdd) v(xcore.vctrl)", ref_on=True)
    t = data["time"]
    res = lockmeas.measure_loop(t, data["v(clk_out)"], data["v(ref)"], -data["i(vdd)"],
                                vdd=vdd, ndiv=ndiv, t_release=t_rel)
    log(f"closed loop: {len(t)} time points, lock at {res['lock_time_ns']} ns after release")
    for k in ("locked", "spur_dbc", "power_mw", "static_phase_ps"):
        print(f"{k} = {res[k]:.6g}")
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_error_pct = {100 * (fband / target - 1):.4g}")
    print(f"kd_ps_per_v = {kd * 1e12:.5g}")
    if args.plot:
        lockmeas.plot_lock(args.plot, corner, ndiv, t, data["v(xcore.vctrl)"], res)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        sys.exit(1)
