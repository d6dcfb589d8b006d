"""bw_circuit bench (design check, benches/design.toml, rows bw_circuit_min and bw_circuit_max):
the closed-loop bandwidth after trim computed from the transistor blocks at the codes that the
logic chooses at the corner, for every set of whole counts that the chip's count windows can read.

    signoff sim benches/design.toml bw_circuit --corner ff --at ndiv=24 --out build/bwc
    make bwcirc     # the rows at tt, ss, ss_cold and ff, N = 16 and 24

The model bench's bandwidth row is computed from the model's own parameters; this one takes each
factor of alpha = (Icp / Tref) |Kd| N and the filter from the transistor blocks, at the operating
point where the loop locks. Nothing is taken from another run.

1. Codes, as the loop bench makes its presets (benches/loop.py, step 1): the RC calibration on the
   replica rc_cal (benches/lib/rccal.py), then the steered free run of the band search and the Kd
   counts in the core (coredeck.steered_presets). The mirror's counts are real-valued; a window
   of 80 reference cycles reads floor(x) or floor(x) + 1 of the real count x by its phase against
   div. So every band that the logic's search can end at (coredeck.search_outcomes; a band other
   than the mirror's measured at the three forced levels by free runs) is taken, and at each band
   every whole reading of its three counts (c_lo and c_mid over 160 reference cycles, c_hi over
   80: rtl/rotrak_seq.sv, KD_CYC; 2 x 2 x 2 sets), each giving the logic's pump code
   (benches/lib/bands.py, pump_code: rtl/rotrak_seq.sv's integer rule, c_hi doubled) or the
   logic's cal_fail (c_lo <= 160, c_hi >= 80 does not hold: counted in cal_fail_readings).
2. At each band, on transistors:
   - Kd: the ring with the blocks that load it in the core (benches/lib/model_meas.py, ring_meas:
     divider, select gate, PFD, lock sense, output buffer into 20 fF, wire loads), free-running at
     an ideal control voltage, at SWEEP_POINTS voltages SWEEP_DV apart centred on the lock that
     the parabola through the band's three forced levels predicts. The period T(v) fitted by a
     quadratic over the FIT_POINTS points nearest the lock; the lock v_lock where T = Tref / N,
     and |Kd| = |dT/dv| there. The lock must lie inside the fitted points (else the bench fails).
   - Icp: the pump with the bias at each of the band's codes, its output held at v_lock
     (model_meas.pump_currents: an operating point at each code, up and down), the mean of the
     two.
   - F: the filter's small-signal transfer from the current into iin to vctrl at the trim code,
     its tied input set so that vctrl sits at v_lock (model_meas.filter_ac_at), 100 kHz to 1 GHz,
     40 points a decade.
3. The closed loop T = L / (1 + L), L = alpha F on the measured F at each frequency of the sweep
   (no fit): its -3 dB frequency against T at 100 kHz, by log-linear interpolation between the
   points around it (bw), and its peak (peaking). The same from the filter bench's dominant-pole
   fit of F (benches/lib/poles.py, the integrator's pole at 0) is printed beside it (bw_fit).
   The slope that the logic's counts imply, Kd_logic = Tref sqrt(Q) / (2 x 160 h N) (h the forced
   half span in volts, docs/registers.md, "Calibration steps"), is printed against |Kd| as
   kd_ratio for each reading.

Figures: bw_min_mhz and bw_max_mhz over every band and reading that does not fail the
calibration; readings, cal_fail_readings; for each band B: vlock_v_bB, kd_ps_per_v_bB,
code_min_bB, code_max_bB, bw_min_mhz_bB, bw_max_mhz_bB, the mirror's code (real-valued counts)
code_real_bB and its bandwidth bw_real_mhz_bB; rtrim. Writes each band's measured data to
bw_data_bB.json (a study's input; no bench reads it). Premises checked (the bench fails when one
does not hold): the filter's operating point in the AC run within VLOCK_TOL of v_lock; F's phase
at 100 kHz within 30 degrees of -90 (an integrator); L above 10 at 100 kHz (T there within 1 %
of 1); |T| falls 3 dB within the sweep. Writes bw_circuit.txt in SIGNOFF_DIR. Exits 1 when a
simulation fails or a measure or a premise fails.
"""
import itertools
import json
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import bands, coredeck, model_figs, model_meas, rccal, spice  # noqa: E402
from lib.coredeck import COUNT_CYCLES, TREF  # noqa: E402

SWEEP_DV = 0.010         # V between the ring's control points (the 10 mV steps)
SWEEP_POINTS = 11        # control points, centred on the predicted lock
FIT_POINTS = 5           # the quadratic of T(v) over the points nearest the lock
VLOCK_TOL = 0.005        # the filter's AC operating point within this of v_lock (V)
F_REF_AC = 1e5           # T's reference frequency (L is large there)


class BenchError(RuntimeError):
    pass


def readings(x):
    """The whole counts a window can read of the real count x: floor(x) and floor(x) + 1."""
    k = math.floor(x)
    return (k, k + 1)


def logic_codes(c_lo, c_mid, c_hi, rtrim):
    """{(cl, cm, ch): code or None (cal_fail)} for every whole reading of the three real counts,
    each in its own window (c_lo and c_mid over 160 reference cycles, c_hi over 80: the logic's
    KD_CYC and COUNT_CYC); the logic's Kd check (c_lo <= 160, c_hi >= 80, 2 c_hi > c_lo), and its
    code on the pump's scale (c_hi doubled: bands.pump_code)."""
    out = {}
    for cl, cm, ch in itertools.product(readings(c_lo), readings(c_mid), readings(c_hi)):
        ok = cl <= bands.N_KD and ch >= bands.N_COUNT and 2 * ch > cl
        out[(cl, cm, ch)] = bands.pump_code(cl, 2 * ch, cm, rtrim) if ok else None
    return out


def predicted_lock(levels, freqs, f0):
    """The control voltage where the parabola through the three (level, frequency) points reaches
    f0, the root nearest the middle level; BenchError when it has none in the levels' span."""
    a, b, c = np.polyfit(levels, freqs, 2)
    roots = [r.real for r in np.roots([a, b, c - f0]) if abs(r.imag) < 1e-12]
    roots = [r for r in roots if levels[0] - 0.1 <= r <= levels[2] + 0.1]
    if not roots:
        raise BenchError(f"the band's three forced points {freqs} do not reach {f0 / 1e9:.4f} GHz")
    return float(min(roots, key=lambda r: abs(r - levels[1])))


def kd_at_lock(vs, freqs, f0):
    """(v_lock, |dT/dv| at v_lock, fit residual in s) from the ring's free-running frequencies at
    the control points vs: T(v) quadratic over the FIT_POINTS points nearest the lock."""
    vs, per = np.asarray(vs, float), 1.0 / np.asarray(freqs, float)
    t0 = 1.0 / f0
    if not (per.min() <= t0 <= per.max()):
        raise BenchError(f"the sweep's periods {per.min() * 1e12:.3f} to {per.max() * 1e12:.3f} "
                         f"ps do not hold the lock's {t0 * 1e12:.3f} ps")
    j = int(np.argmin(np.abs(per - t0)))
    lo = max(0, min(j - FIT_POINTS // 2, len(vs) - FIT_POINTS))
    sel = slice(lo, lo + FIT_POINTS)
    p = np.polyfit(vs[sel], per[sel], 2)
    roots = [r.real for r in np.roots(p - np.array([0, 0, t0])) if abs(r.imag) < 1e-12]
    roots = [r for r in roots if vs[sel][0] <= r <= vs[sel][-1]]
    if len(roots) != 1:
        raise BenchError(f"the fitted period reaches the lock's {t0 * 1e12:.3f} ps at {roots} "
                         f"within {vs[sel][0]:.4f} to {vs[sel][-1]:.4f} V, not once")
    v = roots[0]
    resid = float(np.max(np.abs(np.polyval(p, vs[sel]) - per[sel])))
    return v, abs(float(np.polyval(np.polyder(p), v))), resid


def closed_bw(alpha, f, h):
    """(-3 dB frequency, peaking dB, |L| at f[0]) of T = L / (1 + L), L = alpha h, against T at
    f[0], from the sampled h by log-linear interpolation."""
    lg = alpha * np.asarray(h)
    tt = lg / (1 + lg)
    mag = np.abs(tt) / abs(tt[0])
    below = np.nonzero(mag < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise BenchError("the closed loop does not fall 3 dB inside the sweep")
    i = int(below[0])
    x0, x1 = math.log(f[i - 1]), math.log(f[i])
    y0, y1 = 20 * math.log10(mag[i - 1]), 20 * math.log10(mag[i])
    y = -10 * math.log10(2)
    return (math.exp(x0 + (y - y0) * (x1 - x0) / (y1 - y0)),
            max(0.0, 20 * math.log10(float(mag.max()))), float(abs(lg[0])))


def main():
    spice.env_corner()
    ndiv = int(round(float(os.environ.get("SIGNOFF_NDIV", "0"))))
    if ndiv not in (16, 24):
        raise BenchError(f"SIGNOFF_NDIV must be 16 or 24, not {ndiv}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    work = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    logf = open(os.path.join(work, "bw_circuit.txt"), "w")

    def log(msg):
        print(msg)
        logf.write(msg + "\n")
        logf.flush()

    f0 = ndiv / TREF
    t0 = time.time()
    log(f"bw_circuit bench, corner {corner}, N {ndiv}")
    # 1. the codes
    rtrim = int(rccal.run_calibration(os.path.join(work, "rccal"), header, netlist, vdd))
    pre = coredeck.steered_presets(work, ndiv, vdd, rtrim, log)
    levels = [pre[k][1] for k in ("flo", "fmid", "fhi")]
    if not levels[0] < levels[1] < levels[2]:
        raise BenchError(f"the forced levels {levels} are not rising")
    per_band = {pre["band"]: [pre[k][0] for k in ("flo", "fmid", "fhi")]}
    for b in coredeck.search_outcomes(pre["freq"], ndiv):
        if b not in per_band:
            per_band[b] = [coredeck.free_run(work, b, ndiv, lv, vdd, rtrim, log=log)[0]
                           for lv in ("flo", "fmid", "fhi")]
    log(f"trim {rtrim}; forced levels {levels[0]:.4f} / {levels[1]:.4f} / {levels[2]:.4f} V; "
        f"bands the search can end at: {sorted(per_band)} (the mirror's: {pre['band']})")
    figs = {"rtrim": rtrim}
    bw_all, n_read, n_fail = [], 0, 0
    h_half = 0.5 * (levels[2] - levels[0])
    for b in sorted(per_band):
        fl, fm, fh = per_band[b]
        # the real counts in their windows: c_lo and c_mid over 160 cycles, c_hi over 80
        x = [fl * bands.N_KD * TREF / ndiv, fm * bands.N_KD * TREF / ndiv,
             fh * COUNT_CYCLES * TREF / ndiv]
        codes = logic_codes(*x, rtrim)
        code_real = bands.pump_code_real(x[0], 2 * x[2], x[1], rtrim)
        n_read += len(codes)
        n_fail += sum(c is None for c in codes.values())
        log(f"band {b}: counts {x[0]:.3f} / {x[1]:.3f} / {x[2]:.3f}; readings -> code: "
            + ", ".join(f"{k[0]}/{k[1]}/{k[2]} {'cal_fail' if c is None else c}"
                        for k, c in sorted(codes.items())) + f"; real counts: {code_real}")
        # 2. Kd on the transistor ring
        vp = predicted_lock(levels, [fl, fm, fh], f0)
        vs = vp + SWEEP_DV * (np.arange(SWEEP_POINTS) - (SWEEP_POINTS - 1) / 2)
        seg, fr = model_meas.ring_meas(os.path.join(work, f"ring_b{b}"), header, netlist, vdd,
                                       levels, seg=[(float(v), b) for v in vs], log=log)
        vlock, kd, resid = kd_at_lock(vs, fr, f0)
        log(f"band {b}: ring at " + ", ".join(f"{v:.3f} V {f / 1e9:.4f}" for v, f in zip(vs, fr))
            + f" GHz; lock {vlock:.4f} V (predicted {vp:.4f}), |Kd| {kd * 1e12:.2f} ps/V "
            f"(fit residual {resid * 1e15:.1f} fs)")
        # the pump at v_lock, the filter at v_lock
        need = sorted({c for c in codes.values() if c is not None} | {code_real})
        cp = model_meas.pump_currents(os.path.join(work, f"pump_b{b}"), header, netlist, vdd,
                                      vlock, need)
        icp_of = {c: 0.5 * (u + d) for c, u, d in zip(need, cp["up"], cp["dn"])}
        ac = model_meas.filter_ac_at(os.path.join(work, f"lpf_b{b}"), header, netlist, vdd,
                                     rtrim, vlock)
        if abs(ac["v_ac"] - vlock) > VLOCK_TOL:
            raise BenchError(f"the filter's AC operating point {ac['v_ac']:.4f} V is not at the "
                             f"lock {vlock:.4f} V")
        fr_ac, h = ac["f"], ac["h"]
        if abs(fr_ac[0] / F_REF_AC - 1) > 1e-6:
            raise BenchError(f"the filter's sweep starts at {fr_ac[0]:.4g} Hz")
        ph0 = math.degrees(math.atan2(h[0].imag, h[0].real))
        if abs(ph0 + 90) > 30:
            raise BenchError(f"the filter's phase at 100 kHz is {ph0:.1f} degrees, not an "
                             "integrator's")
        p0, pa, pb = ac["poles"]
        fden = np.real(np.poly([0.0, pa, pb]))
        fnum = [ac["k"]]
        log(f"band {b}: filter at {ac['v_ac']:.4f} V: pair {abs(pa) / (2 * math.pi) / 1e6:.2f} MHz, "
            f"Q {abs(pa) / (-2 * pa.real):.3f} (fit)")
        bws = {}
        for code in sorted({c for c in codes.values() if c is not None} | {code_real}):
            icp = icp_of[code]
            alpha = icp / TREF * kd * ndiv
            bw, peak, l0 = closed_bw(alpha, fr_ac, h)
            if l0 < 10:
                raise BenchError(f"|L| at 100 kHz is {l0:.2f}: T there is not 1")
            num, den = model_figs.loop_tf(icp, kd, ndiv, fnum, fden, TREF)
            bwf, _ = model_figs.bw_peaking(num, den)
            bws[code] = bw
            log(f"band {b}, code {code}: Icp {icp * 1e6:.3f} uA, alpha {alpha:.4e} A/V, "
                f"bw {bw / 1e6:.3f} MHz (fit {bwf / 1e6:.3f}), peaking {peak:.2f} dB")
        for k, c in sorted(codes.items()):
            if c is None:
                continue
            q = bands.pump_q(k[0], k[1], 2 * k[2])
            kd_logic = TREF * math.sqrt(q) / (2 * bands.N_KD * h_half * ndiv)
            log(f"band {b}, reading {k[0]}/{k[1]}/{k[2]}: code {c}, Kd from the counts "
                f"{kd_logic * 1e12:.2f} ps/V, kd_ratio {kd_logic / kd:.3f}")
        # the band's measured data, for a study of the pump code's rule (no bench reads it)
        with open(os.path.join(work, f"bw_data_b{b}.json"), "w") as f:
            json.dump({"about": "generated by benches/bw_circuit.py: the band's transistor data "
                       f"at {corner}, N = {ndiv}", "ndiv": ndiv, "rtrim": rtrim, "band": b,
                       "levels": levels, "counts": x,
                       "counts_windows": [bands.N_KD, bands.N_KD, COUNT_CYCLES], "vs": list(map(float, vs)),
                       "freqs": list(map(float, fr)), "vlock": vlock, "kd": kd,
                       "icp": {str(c): float(v) for c, v in icp_of.items()},
                       "f": list(map(float, fr_ac)), "h_re": list(map(float, h.real)),
                       "h_im": list(map(float, h.imag))}, f)
        read = [bws[c] for c in codes.values() if c is not None]
        bw_all += read
        figs.update({f"vlock_v_b{b}": vlock, f"kd_ps_per_v_b{b}": kd * 1e12,
                     f"code_real_b{b}": code_real, f"bw_real_mhz_b{b}": bws[code_real] / 1e6})
        if read:
            cs = [c for c in codes.values() if c is not None]
            figs.update({f"code_min_b{b}": min(cs), f"code_max_b{b}": max(cs),
                         f"bw_min_mhz_b{b}": min(read) / 1e6, f"bw_max_mhz_b{b}": max(read) / 1e6})
    if not bw_all:
        raise BenchError("every reading fails the calibration: no bandwidth")
    figs.update({"bw_min_mhz": min(bw_all) / 1e6, "bw_max_mhz": max(bw_all) / 1e6,
                 "readings": n_read, "cal_fail_readings": n_fail,
                 "sim_minutes": (time.time() - t0) / 60, "trap_retries": spice.trap_retries()})
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, model_meas.MeasError, BenchError) as e:
        print(f"bw_circuit bench failed: {e}", file=sys.stderr)
        sys.exit(1)
