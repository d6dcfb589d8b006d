"""loop bench: the whole transistor loop of rotrak, started from preset codes, at one corner and mode.

Run by signoff as the command bench `loop` (signoff sim signoff/rotrak.toml loop --corner tt
--at ndiv=24), from the project's root, with $SIGNOFF_HEADER (models, .temp, .param vdd rscale
cscale cwire ndiv) and $SIGNOFF_NETLIST (the leaf cells) set; it includes circuits/ring.sp and
circuits/rotrak_core.sp itself. It measures everything it needs from the netlist, in this order:

1. The ring at this corner, in the core (injection off, the filter forced to its mid voltage),
   at band codes found by an interpolating search: the band whose frequency at mid control is nearest the
   target N x 250 MHz, as the sequencer will choose it.
2. Kd at that band: the ring period with the control forced low and high (flo, fhi), and the
   control voltage measured there; the pump code that makes alpha = Kp Kd N its design value,
   Kp = Icp / Tref, Icp = code x 0.5 uA.
3. The closed loop: ideal 250 MHz reference, the preset codes, the filter forced to mid until
   the release, then free; trap throughout. ngspice keeps one max step per transient, so the run
   has a max step of 2 ps (the step trap's limit, tool notes) during acquisition, and a step
   pacer (an isolated sine source, see below) makes the step fine, over 200 steps an output cycle,
   from COARSE_NS after the release to the stop time; the bench counts the steps and fails when
   there are fewer than 200 a cycle there.
4. From the buffer's output: the per-cycle phase error e_k over the whole run and the lock
   criterion (benches/lib/lockmeas.py, as the specification defines them); then, over the part of
   the lock window that has the fine step (at least 200 ns), the spur, the power and the static
   phase error.

It prints locked, spur_dbc, power_mw and static_phase_ps, plus a few figures of its own, and
exits non-zero when ngspice failed or stopped short of its stop time, or a measure failed. When
the loop does not lock it prints locked = 0 and none of the window's figures. It writes the lock
transient (control voltage and e_k) as lock_N.png and e_k per cycle as cycles.csv in SIGNOFF_DIR.

Measured run time (one ngspice thread each): in the CI runs of 2026-12-19 on the present design
(`.ci/run` on a clean clone) the closed loop took 40.7 and 40.6 min at N = 16 and 57.9 and
57.4 min at N = 24 (368 k time points at N = 24, about 9 ms a point for the 286-device core),
plus about 8 minutes of free runs; the CI run before them, with the first cut of the PFD, 33.6 and
48.6 min. The machine's speed varies by up to two. This is over the 20 minutes that one
closed-loop run should take (signoff/pending, loop-run-time): the fine part that the
specification asks for (at least 200 steps a cycle over at least 200 ns) holds most of the points.
`minutes` in the bench's configuration is 110.
"""
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from lib import spice  # noqa: E402
from lib import lockmeas  # noqa: E402

TREF = 4e-9              # 250 MHz reference period
ALPHA = 2.0e-5           # design value of alpha = Kp Kd N, A/V (docs/architecture.md)
I_LSB = 0.5e-6           # pump DAC step, A
RELEASE_NS = 20.0        # filter forced to mid until then
COARSE_NS = 80.0         # acquisition after the release, at the coarse max step: e_k has
                         # settled 70 ns after release in both modes at tt (docs/plots)
FINE_NS = 220.0          # then the fine part, where the lock window's figures are taken
MIN_WINDOW_NS = 200.0    # the specification asks the lock to hold at least 200 ns
COARSE_TMAX = 2e-12      # the step trap allows 2 ps (tool notes); ASAP7 chains abort at 5 ps
PACE_PER_PERIOD = 32     # pacer frequency / output frequency in the fine part
ROOT = os.getcwd()


# The deck starts from all nodes at 0 V (uic: the whole core has no operating point that
# ngspice finds, see docs/failures/loop-operating-point.md) and ramps the supply and every
# high control level up in RAMP; the bias starts within about 6 ns and the forced filter within
# 10 ns (their benches).
RAMP = "PWL(0 0 100p {vdd})"
T_RSTB_NS = 10.0         # the divider is held in reset until then
T_REF_NS = 2.0           # first reference edge
FREE_T0 = 12e-9          # free runs: measured from here (bias and forcing settled) ...
FREE_SPAN = 3e-9         # ... for this long


def bits(value, n, prefix):
    """Voltage sources that set a control bus: prefix0..prefix{n-1} from an integer code."""
    return "\n".join(f"V{prefix}{i} {prefix}{i} 0 {RAMP if (value >> i) & 1 else 0}"
                     for i in range(n))


def core_deck(title, band, code, ndiv, controls, tstop, tmax, save, ref_on, extra=""):
    """A deck of rotrak_core with ideal sources. controls: dict of fmid/flo/fhi/inj_en values
    as SPICE source specs (DC values or PWL)."""
    nsel = RAMP if ndiv == 24 else "0"
    ref = (f"PULSE(0 {{vdd}} {T_REF_NS}n 10p 10p 1.99n 4n)" if ref_on else "0")
    lines = [f"* {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT}/circuits/ring.sp",
             f".include {ROOT}/circuits/rotrak_core.sp",
             f"Vdd vdd 0 {RAMP}",
             f"Vref ref 0 {ref}",
             bits(band, 5, "b"),
             bits(code, 6, "c"),
             f"Vnsel nsel 0 {nsel}",
             f"Vbias_en bias_en 0 {RAMP}",
             f"Vrstb rstb 0 PWL(0 0 {T_RSTB_NS}n 0 {T_RSTB_NS + 0.01}n {{vdd}})",
             ]
    for name in ("inj_en", "fmid", "flo", "fhi"):
        lines.append(f"V{name} {name} 0 {controls.get(name, '0')}")
    lines += [
        "Xcore vdd 0 ref clk_out div b0 b1 b2 b3 b4 c0 c1 c2 c3 c4 c5 nsel inj_en bias_en fmid flo"
        " fhi rstb rotrak_core",
        "Cload clk_out 0 20f",
        "Cdiv div 0 1f",
        extra,
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {save}",
        f"tran 1p {tstop:.6e} 0 {tmax:.4e} uic",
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
    tstop = FREE_T0 + FREE_SPAN
    data = run_core(f"free_b{band}_{force}", band=band, code=0, ndiv=ndiv,
                    controls={force: RAMP, "inj_en": "0"}, tstop=tstop, tmax=2e-12,
                    save="v(clk_out) v(xcore.vctrl)", ref_on=False)
    t, v = data["time"], data["v(clk_out)"]
    ups = lockmeas.rising_crossings(t, v, vdd / 2)
    ups = ups[ups > FREE_T0]       # after the start-up of the bias, the forcing and the ring
    if len(ups) < 6:
        raise spice.SimError(f"free run band {band} {force}: only {len(ups)} output edges")
    freq = (len(ups) - 1) / (ups[-1] - ups[0])
    sel = t > FREE_T0
    vc = float(np.mean(data["v(xcore.vctrl)"][sel]))
    return freq, vc


def pick_band(ndiv, vdd, log):
    """The band whose frequency at mid control is nearest the target (code 0 is fastest).

    The ring's period is close to linear in the code (a binary bank), so the search interpolates:
    codes 8 and 24 first, then the two codes around the interpolated target, then one code further
    at a time until two neighbouring codes bracket the target. Runs of one round go in parallel,
    one ngspice thread each."""
    target = ndiv / TREF
    freq = {}

    def measure(codes):
        codes = sorted({c for c in codes if 0 <= c <= 31 and c not in freq})
        with ThreadPoolExecutor(max_workers=max(1, len(codes))) as ex:
            for c, (f, _) in zip(codes, ex.map(lambda c: free_run(c, ndiv, "fmid", vdd), codes)):
                freq[c] = f
                log(f"band {c:2d} at mid control: {f / 1e9:.4f} GHz")

    measure([8, 24])
    p8, p24 = 1 / freq[8], 1 / freq[24]
    cstar = 8 + (1 / target - p8) * 16 / (p24 - p8)
    c0 = int(min(max(math.floor(cstar), 0), 30))
    measure([c0, c0 + 1])
    for _ in range(32):
        known = sorted(freq)
        pair = [(a, a + 1) for a in known if a + 1 in freq and freq[a] >= target > freq[a + 1]]
        if pair:
            lo, hi = pair[0]
            break
        fastest, slowest = min(known), max(known)
        if freq[slowest] >= target:          # every measured code is too fast: go slower
            if slowest == 31:
                raise spice.SimError(f"target {target / 1e9:.3f} GHz below band 31 at mid")
            measure([slowest + 1])
        elif freq[fastest] < target:         # every measured code is too slow: go faster
            if fastest == 0:
                raise spice.SimError(f"target {target / 1e9:.3f} GHz above band 0 at mid")
            measure([fastest - 1])
        else:                                # bracketed by codes that are not neighbours
            a = max(c for c in known if freq[c] >= target)
            measure([a + 1])
    else:
        raise spice.SimError("band search did not end")
    best = min((lo, hi), key=lambda b: abs(math.log(freq[b] / target)))
    return best, freq[best]


def plot_lock(folder, corner, ndiv, t, vctrl, cyc, lk, t_rel, title=None, name=None):
    """The lock transient: control voltage, and e_k per reference cycle, against time after release.
    Written to folder/name (default lock_N.png); title defaults to the transistor loop's."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, dpi=100)
    a1.plot((t - t_rel) * 1e9, vctrl, lw=0.8)
    a1.set_ylabel("vctrl (V)")
    a1.set_title(title or f"rotrak closed loop, transistors, {corner}, N = {ndiv}: lock transient",
                 fontsize=9)
    a2.plot((cyc.t_ref - t_rel) * 1e9, cyc.e * 1e12, ".-", ms=3, lw=0.6)
    a2.axhline(10, color="0.5", lw=0.6, ls="--")
    a2.axhline(-10, color="0.5", lw=0.6, ls="--")
    if lk.locked:
        a2.axvline(lk.lock_time * 1e9, color="g", lw=0.8, label="in lock from here")
        a2.legend(fontsize=7, loc="upper right")
    a2.set_ylabel("e_k (ps)")
    a2.set_xlabel("time after release (ns)")
    a2.set_ylim(-60, 60)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(folder, name or f"lock_{ndiv}.png"))
    plt.close(fig)


def main():
    spice.env_corner()
    ndiv = int(round(float(os.environ.get("SIGNOFF_NDIV", "0"))))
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
    with ThreadPoolExecutor(max_workers=2) as ex:
        (flo, vlo), (fhi, vhi) = ex.map(lambda f: free_run(band, ndiv, f, vdd), ("flo", "fhi"))
    kd = (1 / fhi - 1 / flo) / (vhi - vlo)           # s/V, negative: higher control, faster
    code = int(round(ALPHA * TREF / (abs(kd) * ndiv * I_LSB)))
    code = min(max(code, 1), 63)
    log(f"preset band {band} ({fband / 1e9:.4f} GHz at mid, error "
        f"{100 * (fband / target - 1):+.2f} %), Kd {kd * 1e12:.1f} ps/V between "
        f"{vlo:.3f} and {vhi:.3f} V, pump code {code}")

    tper = 1 / target
    t_rel = RELEASE_NS * 1e-9
    t_fine = t_rel + COARSE_NS * 1e-9
    tstop = t_fine + FINE_NS * 1e-9
    fpace = PACE_PER_PERIOD * target
    fmid = f"PWL(0 0 100p {{vdd}} {t_rel:.4e} {{vdd}} {t_rel + 10e-12:.4e} 0)"
    # The step pacer: an isolated sine source on a 1 ohm / 1 pF node, idle (0 V) until t_fine and
    # then at PACE_PER_PERIOD times the output frequency, so that trap's truncation-error control
    # takes about 7.5 steps per pacer cycle, i.e. over 200 steps a cycle of the output, in the
    # fine part; before it the max step is COARSE_TMAX. It shares no node with the core and its
    # current is not in i(vdd).
    pacer = (f"Vpace pace 0 SIN(0 1 {fpace:.6e} {t_fine:.6e})\n"
             "Rpace pace pacen 1\nCpace pacen 0 1p")
    t0 = time.time()
    data = run_core("closed", band=band, code=code, ndiv=ndiv,
                    controls={"fmid": fmid, "inj_en": RAMP}, tstop=tstop, tmax=COARSE_TMAX,
                    save="v(clk_out) v(ref) i(vdd) v(xcore.vctrl)", ref_on=True, extra=pacer)
    wall = time.time() - t0
    t = data["time"]
    fine = t >= t_fine
    steps_per_cycle = (np.count_nonzero(fine) - 1) / ((tstop - t_fine) / tper)
    log(f"closed loop: {len(t)} time points in {wall:.0f} s wall time; "
        f"{steps_per_cycle:.0f} steps a cycle after {t_fine * 1e9:.0f} ns")
    res = lockmeas.analyse(t, data["v(clk_out)"], data["v(ref)"], -data["i(vdd)"], vdd, ndiv,
                           t_rel, t_stop=tstop)
    cyc, lk = res["cycles"], res["lock"]
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "cycles.csv"), "w") as f:
        f.write("# reference cycles of the closed loop: t_ref_ns, e_ps, count\n")
        for k in range(len(cyc)):
            f.write(f"{cyc.t_ref[k] * 1e9:.4f},{cyc.e[k] * 1e12:.4f},{cyc.count[k]:.0f}\n")
    log(f"lock: {lk.locked} ({lk.reason or 'in lock'}), from "
        f"{'-' if lk.lock_time is None else f'{lk.lock_time * 1e9:.1f} ns'} after release")
    figures = {"locked": lk.locked}
    if lk.locked:
        # the figures of the lock window are taken where the step is fine (>= 200 a cycle)
        w0 = max(lk.window[0], t_fine)
        if lk.window[1] - w0 < MIN_WINDOW_NS * 1e-9:
            raise spice.SimError(f"fine-step part of the lock window only "
                                 f"{(lk.window[1] - w0) * 1e9:.1f} ns")
        if steps_per_cycle < 200:
            raise spice.SimError(f"only {steps_per_cycle:.0f} steps a cycle in the lock window")
        tr = lockmeas.rising_crossings(t, data["v(ref)"], vdd / 2)
        window = (w0, lk.window[1])
        figures["static_phase_ps"] = 1e12 * lockmeas.static_phase(cyc, window)
        sp = lockmeas.spur_dbc(t, data["v(clk_out)"], tr, ndiv, w0)
        figures["spur_dbc"] = sp["spur_dbc"]
        k0 = int(np.searchsorted(tr, w0 - 1e-15))
        k1 = int(np.searchsorted(tr, window[1], side="right")) - 1
        figures["power_mw"] = 1e3 * lockmeas.mean_power(t, vdd, -data["i(vdd)"], (tr[k0], tr[k1]))
        figures["lock_time_ns"] = lk.lock_time * 1e9
        log(f"figures over {window[0] * 1e9:.1f} to {window[1] * 1e9:.1f} ns: spur sidebands "
            f"{sp['lower_dbc']:.2f} and {sp['upper_dbc']:.2f} dBc over {sp['n_cycles']} cycles")
    plot_lock(os.environ["SIGNOFF_DIR"], corner, ndiv, t, data["v(xcore.vctrl)"], cyc, lk, t_rel)
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_error_pct = {100 * (fband / target - 1):.4g}")
    print(f"kd_ps_per_v = {kd * 1e12:.5g}")
    print(f"sim_minutes = {wall / 60:.2f}")
    if not lk.locked:
        # the row lock reads locked = 0; the other rows of this run have no figure
        log("not locked: spur, power and static phase are not measured")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        sys.exit(1)
