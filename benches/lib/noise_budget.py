"""Noise budget of rotrak: output phase noise from device noise, shaped by the MDLL's loop, and its
rms jitter over 1 to 100 MHz (specification, section 8, row jitter).

Entry point: run(work_dir, header, netlist, vdd, ndiv, band, icp, rtrim, kd_s_per_v,
filter_tf=None) -> dict. It measures everything from the netlist at the corner (the header's
models, .temp and .param vdd rscale cscale cwire): nothing is read from another bench. The method,
its sources and its assumptions are in docs/noise.md; in short:

1. Filter (lpf with its bias, vctrl at the mid control voltage that fmid forces): an AC sweep of
   vctrl / i(iin) (the transfer Z; unless filter_tf is given, its three dominant poles as the
   filter bench fits them, benches/lib/poles.py's dominant_poles) and .noise of vctrl with per-device contributions: the filter's own devices
   and resistors (share "filter") and the bias's devices through the follower (share "bias").
2. Pump (cpump with its bias, code icp, UP and DN both on, output held at the integrating node's
   mid voltage by a source): .noise of the output current, per device. In lock the pump conducts
   only while the PFD's reset pulse holds both switches on; a short transient of the PFD with
   coincident edges at its inputs (loaded by the pump; the reference through the clock buffer's
   measured output resistance and refbuf, as the core's pin is driven, fb placed on refc's edge)
   gives that on-time t_on, and the pump's noise is that of
   the on-state current gated by a rectangular window of duty t_on / Tref (the window's Fourier
   series folds the on-state PSD, so white noise scales by the duty and flicker by its square).
   The bias's devices in that deck give the bias's share through the pump (UP and DN both follow
   the bias, so most of it cancels).
3. Ring (the three-stage ring with its loads in the core, vctrl an ideal source at the mid
   voltage, the preset band): the impulse sensitivity function (ISF) h(theta) in seconds per
   coulomb at each stage node (y, out, fb), from small charge kicks in one transient against a
   control run with kicks of zero charge (the same breakpoints), which also shows the simulator's
   floor; then .noise of the ring's devices at DC bias points along the cycle (the stage nodes
   held at their voltages there by sources), per device, split into thermal (white) and 1/f.
   The cyclostationary combination of "A General Theory of Phase Noise in Electrical Oscillators"
   (Hajimiri and Lee, IEEE JSSC 1998, sections on the ISF and on cyclostationary sources): white
   noise gives the per-period jitter variance T <h^2 S> / 2, flicker the rate <h sqrt(K)>^2 / f
   per device.
4. Loop: a discrete-time model per reference cycle (the lifted system of docs/noise.md): the ring's
   per-period timing errors (own noise, and Kd times vctrl noise averaged over the period)
   accumulate from the injected edge, which the reference replaces (the MDLL's reset: "Design of
   Multiplying Delay Locked Loop for Different Multiplying Factors", section II); the natural Nth
   edge's error e_k is the PFD's input; the pump's charge Icp e_k at the injection drives the
   filter Z, whose vctrl changes every later period by Kd (the DLL-like loop of "Design of
   High-Order Delay-Locked Loops for Frequency Selectivity", section 2.1, eq. 2.14, with the
   sampling kept exact). The time-averaged PSD of the output edges' timing error is the output
   phase noise; its integral over 1 to 100 MHz, both sidebands, is jitter_ps.

BSIM-CMG's default noise parameters apply: the ASAP7 model cards carry none.
"""
from __future__ import annotations

import math
import os
import re
import time

import numpy as np
import scipy.linalg

from . import bitdrive, spice

K_B = 1.380649e-23
TREF = 4e-9
JITTER_BAND = (1e6, 100e6)
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NOISE_GRID = (1e3, 1e11, 10)        # .noise sweeps: from, to, points a decade


class NoiseError(RuntimeError):
    """A noise-budget simulation or measure that failed."""


# ----------------------------------------------------------------------------------------------
# Pure functions (tested in tests/test_noise_budget.py)
# ----------------------------------------------------------------------------------------------

def loglog_interp(f, fs, ys):
    """Interpolate a positive spectrum ys(fs) at f, linearly in log-log; beyond the ends it is
    extended with the end segments' slopes."""
    f = np.abs(np.asarray(f, float))
    lf, lx, ly = np.log(np.maximum(f, 1e-300)), np.log(fs), np.log(np.maximum(ys, 1e-300))
    out = np.interp(lf, lx, ly)
    lo, hi = lf < lx[0], lf > lx[-1]
    s0 = (ly[1] - ly[0]) / (lx[1] - lx[0])
    s1 = (ly[-1] - ly[-2]) / (lx[-1] - lx[-2])
    out[lo] = ly[0] + s0 * (lf[lo] - lx[0])
    out[hi] = ly[-1] + s1 * (lf[hi] - lx[-1])
    return np.exp(out)


def gated_psd(f, fs, s_on, duty, fref, kmax=None):
    """PSD (one-sided, per Hz) of a noise current whose on-state PSD is s_on(fs), gated on for a
    fraction `duty` of each reference period (a rectangular window, period 1/fref):
        S(f) = sum_k |c_k|^2 S_on(|f - k fref|),  c_k = duty sinc(k duty).
    White noise comes out scaled by duty (Parseval), flicker near f by duty^2."""
    f = np.atleast_1d(np.asarray(f, float))
    if not 0 < duty <= 1:
        raise NoiseError(f"duty {duty} out of (0, 1]")
    kmax = kmax or int(math.ceil(40 / duty))
    k = np.arange(-kmax, kmax + 1)
    ck2 = (duty * np.sinc(k * duty)) ** 2
    out = np.zeros_like(f)
    for i, fi in enumerate(f):
        out[i] = np.sum(ck2 * loglog_interp(fi - k * fref, fs, s_on))
    # the tail beyond kmax, taken as white at the table's top value
    tail = duty - ck2.sum()
    return out + max(tail, 0.0) * s_on[-1]


def periodic_interp(theta, th_k, y_k):
    """Linear interpolation of a 1-periodic function sampled at phases th_k (any order)."""
    o = np.argsort(np.mod(th_k, 1.0))
    x = np.mod(np.asarray(th_k, float)[o], 1.0)
    y = np.asarray(y_k, float)[o]
    x = np.concatenate([x - 1, x, x + 1])
    y = np.concatenate([y, y, y])
    return np.interp(np.mod(theta, 1.0), x, y)


def isf_from_edges(e_ctrl, e_kick, t_kicks, charges, settle=1.2):
    """Impulse sensitivity from edge times of a control run and a kicked run.

    e_ctrl, e_kick: rising-crossing times of the same node in the two runs (same count, same
    order); t_kicks: kick times (sorted); charges: their charges (C). For kick i the shift
    d_j = e_kick[j] - e_ctrl[j] is averaged over the edges from settle periods after the kick to
    the next kick, and the same before it (from settle periods after the previous kick).
    Returns (phase of each kick in the kicked run's cycle, from its last edge before the kick,
    0..1;
    step_i / q_i in s/C; step_i in s; the control run's own apparent steps in s, from the
    residual of its edges against a smooth curve: the simulator's floor)."""
    e_ctrl, e_kick = np.asarray(e_ctrl, float), np.asarray(e_kick, float)
    if e_ctrl.shape != e_kick.shape:
        raise NoiseError(f"edge counts differ: {e_ctrl.size} and {e_kick.size}")
    per = np.diff(e_ctrl)
    T = float(np.median(per))
    d = e_kick - e_ctrl
    j = np.arange(e_ctrl.size)
    # the control run's own edges against a smooth curve (a polynomial of degree 5 in the edge
    # index: the free-running period still settles slowly, by 0.03 % over 40 ns at tt)
    x = (j - j.mean()) / max(j.std(), 1.0)
    fit = np.polyfit(x, e_ctrl - e_ctrl[0] - j * T, 5)
    resid = e_ctrl - e_ctrl[0] - j * T - np.polyval(fit, x)
    t_kicks = np.asarray(t_kicks, float)
    bounds = np.concatenate([[e_ctrl[0] - 1e-15], t_kicks, [e_ctrl[-1] + 1e-15]])
    means, fmeans = [], []
    for i in range(len(bounds) - 1):
        a = bounds[i] + (settle * T if i > 0 else 0.0)
        b = bounds[i + 1]
        sel = (e_ctrl > a) & (e_ctrl < b)
        if sel.sum() < 1:
            raise NoiseError(f"no settled edge between kicks {i - 1} and {i}")
        means.append(d[sel].mean())
        fmeans.append(resid[sel].mean())
    step = np.diff(means)
    floor = np.diff(fmeans)
    # the phase where the kick lands is that of the kicked ring, which the kicks before it have
    # shifted (by up to several ps late in the run): measured on the kicked run's own edges
    per_k = np.diff(e_kick)
    idx = np.searchsorted(e_kick, t_kicks) - 1
    if np.any(idx < 0):
        raise NoiseError("a kick before the first edge")
    phase = (t_kicks - e_kick[idx]) / per_k[np.minimum(idx, per_k.size - 1)]
    return phase, step / np.asarray(charges, float), step, floor


def ring_inner_nodes(names):
    """The ring's inner nodes among a transient's saved vector names: v(xring.<...>) for the
    nodes inside the ring's subcircuits (e.g. xring.xs1.sp), not the devices' own internal
    nodes (v(n.xring.xs1.nm#di), with '#'), sorted."""
    return sorted(k[2:-1] for k in names if re.fullmatch(r"v\(xring\.[^#()]+\)", k))


def ring_rates(phases, isf, white, flick):
    """Cyclostationary combination (Hajimiri and Lee, 1998).

    phases: (M,) bias-point phases; isf: dict node -> (M,) h in s/C at those phases;
    white: dict node -> dict device -> (M,) one-sided white current PSD (A^2/Hz) into that node;
    flick: same for the 1/f coefficient K (A^2, S = K / f).
    Returns (D, C, per_dev): D = <h^2 S_w> summed (s^2/s: the two-sided PSD of the timing rate
    is D / 2), C = sum over devices of <h sqrt(K)>^2 (the one-sided PSD of the timing rate from
    flicker is C / f), per_dev: device -> (white part of D, flicker part of C)."""
    D, C, per = 0.0, 0.0, {}
    for node, h in isf.items():
        for dev, sw in white[node].items():
            dw = float(np.mean(h ** 2 * sw))
            c0 = float(np.mean(h * np.sqrt(np.maximum(flick[node][dev], 0.0))))
            D += dw
            C += c0 ** 2
            a, b = per.get(dev, (0.0, 0.0))
            per[dev] = (a + dw, b + c0 ** 2)
    return D, C, per


def mdll_lifted(zss, kd, icp, ndiv, tref=TREF):
    """The MDLL's loop per reference cycle as a lifted state-space system.

    zss: (A, B, C) of the filter's transfer Z(s) from the integrating node's current to vctrl
    (strictly proper). kd: period change per volt (s/V, negative: higher vctrl, faster).
    Inputs: the N per-period timing errors of one cycle d[kN + n] (n = 0..N-1), before the loop's
    correction; outputs: the N output edges' timing errors x[kN + n], edge kN being the injected
    one (x = 0). Returns (Acl, Bcl, Ccl, Dcl) with X_k = Ccl xi_k + Dcl D_k,
    xi_{k+1} = Acl xi_k + Bcl D_k (xi: the filter's state at the start of a cycle, just after the
    pump's charge Icp e_{k-1})."""
    A, B, C = (np.atleast_2d(np.asarray(m, float)) for m in zss)
    B = B.reshape(-1, 1)
    C = C.reshape(1, -1)
    nx = A.shape[0]
    n = int(ndiv)
    to = tref / n
    kap = kd / to
    # Van Loan: expm([[A, I], [0, 0]] t) = [[e^At, int_0^t e^As ds], [0, I]]
    big = np.zeros((2 * nx, 2 * nx))
    big[:nx, :nx] = A
    big[:nx, nx:] = np.eye(nx)
    psi = []
    for i in range(n + 1):
        e = scipy.linalg.expm(big * (i * to))
        psi.append(e[:nx, nx:])
    phi = scipy.linalg.expm(A * tref)
    gam = np.vstack([C @ (psi[i + 1] - psi[i]) for i in range(n)])      # (N, nx)
    one = np.ones((1, n))
    low = np.tril(np.ones((n, n)), -1)                                   # x_n = sum_{i<n}
    acl = phi + icp * kap * B @ (one @ gam)
    bcl = icp * B @ one
    ccl = kap * low @ gam
    dcl = low
    return acl, bcl, ccl, dcl


def lifted_psd(sys_l, f, s_in, f_out, ndiv):
    """Time-averaged PSD of the output edges' timing error of the lifted system sys_l, for a
    stationary input sequence (one value a period of the output) whose two-sided PSD as a
    function of physical frequency is s_in(f) (s^2/Hz, periodic in f_out).

    Returns the two-sided PSD of the output timing error (s^2/Hz) at the frequencies f:
    S(f) = (1 / N^2) sum_p S_seq(w_p) |v^H M(e^{jNw}) u_p|^2 / f_out, with w = 2 pi f / f_out,
    w_p = w + 2 pi p / N, u_p[a] = e^{j w_p a}, v[a] = e^{j w a} (docs/noise.md)."""
    acl, bcl, ccl, dcl = sys_l
    n = int(ndiv)
    a_idx = np.arange(n)
    nx = acl.shape[0]
    out = np.zeros(len(f))
    for i, fi in enumerate(np.atleast_1d(f)):
        w = 2 * np.pi * fi / f_out
        z = np.exp(1j * n * w)
        res = np.linalg.solve(z * np.eye(nx) - acl, np.eye(nx))
        m = ccl @ res @ bcl + dcl
        v = np.exp(1j * w * a_idx)
        fp = fi + np.arange(n) * f_out / n
        wp = 2 * np.pi * fp / f_out
        u = np.exp(1j * np.outer(a_idx, wp))                # (N, P)
        g = v.conj() @ (m @ u)                              # (P,)
        sseq = s_in(fp) * f_out                             # sequence PSD (per radian / 2 pi)
        out[i] = float(np.sum(sseq * np.abs(g) ** 2)) / n ** 2 / f_out
    return out


def period_average_psd(f, s_v2, kd, f_out, images=4):
    """Two-sided PSD (s^2/Hz, as a function of f, periodic in f_out) of the per-period sequence
    u[j] = kd f_out int_{period j} v dt, for a vctrl noise v of two-sided PSD s_v2(f) (V^2/Hz)."""
    f = np.atleast_1d(np.asarray(f, float))
    tot = np.zeros_like(f)
    for l in range(-images, images + 1):
        fl = f + l * f_out
        tot += s_v2(fl) * np.sinc(fl / f_out) ** 2
    return kd ** 2 * tot


def integrate_jitter(f, s2, band=JITTER_BAND):
    """rms time (s) from a two-sided timing PSD s2(f) (s^2/Hz) over band, both sidebands:
    sqrt(int 2 s2 df), trapezoid in log f."""
    f = np.asarray(f, float)
    sel = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if sel.sum() < 10:
        raise NoiseError("fewer than 10 frequencies in the jitter band")
    ff, ss = f[sel], 2 * np.asarray(s2, float)[sel]
    return float(np.sqrt(np.trapezoid(ss * ff, np.log(ff))))


# ----------------------------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------------------------

def _subckt_ports(netlist, name):
    text = open(netlist).read()
    m = re.search(r"^\s*\.subckt\s+" + name + r"\s+(.*?)$((?:\n\+.*$)*)", text, re.M | re.I)
    if not m:
        raise NoiseError(f"the netlist holds no .subckt {name}")
    ports = (m.group(1) + " " + m.group(2).replace("+", " ")).split()
    return [p for p in ports if "=" not in p]


def _bits(prefix, value, n, vdd):
    return "\n".join(f"V{prefix}{i} {prefix}{i} 0 {vdd if (value >> i) & 1 else 0}"
                     for i in range(n))


LPF_PORTS = ["vdd", "vss", "vbn", "iin", "vctrl", "fmid", "flo", "fhi", "r0", "r1", "r2", "r3",
             "r4"]


def _lpf_line(netlist, fmid, flo="0", fhi="0", rtrim=0, vdd=0.7):
    """Sources and the instance of lpf with its trim bits at rtrim. An lpf whose ports are not
    LPF_PORTS (e.g. one without the trim ports r0..r4, where the trim code could not be applied)
    fails."""
    ports = [p.lower() for p in _subckt_ports(netlist, "lpf")]
    if ports != LPF_PORTS:
        raise NoiseError(f"lpf's ports are {' '.join(ports)}, not {' '.join(LPF_PORTS)}: the "
                         "trim code can't be applied")
    src = [f"Vfmid fmid 0 {fmid}", f"Vflo flo 0 {flo}", f"Vfhi fhi 0 {fhi}",
           _bits("r", int(rtrim), 5, vdd)]
    inst = "Xlpf vdd 0 vbn iin vctrl fmid flo fhi r0 r1 r2 r3 r4"
    return "\n".join(src) + "\n" + inst + " lpf", True


def _deck_head(title, header, netlist):
    return (f"* noise budget: {title} (generated by benches/lib/noise_budget.py)\n"
            f".include {header}\n.include {netlist}\n")


BAD = ("timestep too small", "singular matrix", "simulation(s) aborted", "error on line",
       "iteration limit", "no convergence", "unknown subckt", "could not find", "fatal",
       "failed", "error:")


def _run(work, name, text, allow=()):
    """Run ngspice -b on the deck; raise NoiseError on a non-zero exit or any line of the log
    with a sign of failure. `allow`: log lines (lower case, substrings) that are not failures,
    e.g. the singular-matrix warnings that the gmin stepping of a DC point recovers from."""
    import subprocess
    path = os.path.join(work, name + ".sp")
    log_path = os.path.join(work, name + ".log")
    # what the deck writes is removed first, so that a run that fails to write a file can't leave
    # an older one to be read
    for out in [log_path] + [os.path.join(work, m) for m in written_files(text)]:
        if os.path.exists(out):
            os.remove(out)
    with open(path, "w") as f:
        f.write(text)
    with open(log_path, "w") as log:
        proc = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=work, stdout=log,
                              stderr=subprocess.STDOUT)
    out = open(log_path, errors="replace").read()
    if proc.returncode != 0:
        raise NoiseError(f"ngspice exited {proc.returncode} on {path}; see {log_path}")
    for ln in out.lower().splitlines():
        if any(b in ln for b in BAD) and not any(a in ln for a in allow):
            raise NoiseError(f"ngspice: '{ln.strip()}' on {path}; see {log_path}")
    return out


def stepping_recovered(out):
    """True when every failed gmin stepping in an ngspice log is followed by a stepping that
    completed (ngspice's cascade for an operating point: dynamic gmin, true gmin, then source
    stepping), False when the log ends on a failure. A stepping that ends on no solution also
    prints a no-convergence line, which _run fails on."""
    pending = False
    for ln in out.lower().splitlines():
        if "stepping failed" in ln:
            pending = True
        elif "stepping completed" in ln:
            pending = False
    return not pending


def written_files(text):
    """The files that a deck's control block writes (write and wrdata commands), in order."""
    return re.findall(r"^\s*(?:write|wrdata)\s+(\S+)", text, re.M | re.I)


def _read_cols(path, ncols):
    return spice.read_cols(path, ncols, NoiseError)


def _read_raw(path):
    """spice.read_raw, then the raw file removed (each is read once; the ring's runs write tens of
    MB)."""
    d = spice.read_raw(path)
    os.remove(path)
    return d


def _noise_contrib(raw):
    """Per-device noise densities of one .noise spectrum plot: freq, total^2, {dev: (tot^2,
    flicker^2)} (units of the output squared per Hz)."""
    d = _read_raw(raw)
    f = d.get("frequency")
    if f is None or "onoise_spectrum" not in d:
        raise NoiseError(f"{raw}: no noise spectrum")
    devs = {}
    for k, v in d.items():
        m = re.match(r"onoise_(.+?)(_1overf)?$", k)
        if not m or k == "onoise_spectrum":
            continue
        name = m.group(1)
        if re.search(r"_(corl|id|igb|igbd|igbs|igd|igs|rd|rg|rs|ig|sid|thermal)$", name):
            continue
        tot, fl = devs.get(name, (None, None))
        if m.group(2):
            fl = v ** 2
        else:
            tot = v ** 2
        devs[name] = (tot, fl)
    out = {}
    for name, (tot, fl) in devs.items():
        if tot is None:
            continue
        out[name] = (tot, fl if fl is not None else np.zeros_like(tot))
    total = d["onoise_spectrum"] ** 2
    s = sum(v[0] for v in out.values())
    if not np.allclose(s, total, rtol=2e-2):
        raise NoiseError(f"{raw}: device contributions do not add up to the total "
                         f"({np.max(np.abs(s / total - 1)):.3f})")
    return np.real(f), total, out


NOISE_SWEEP = "dec {2} {0:.3e} {1:.3e}".format(*NOISE_GRID)


def filter_noise(work, header, netlist, vdd, rtrim, log):
    """lpf with its bias at the mid control voltage: Z(f) = vctrl / i(iin) and the vctrl noise
    (one-sided V^2/Hz) split into filter and bias devices. Returns a dict."""
    lpf_forced, trim = _lpf_line(netlist, "{vdd}", rtrim=rtrim, vdd=vdd)
    txt = _deck_head("filter at mid control, forced (operating point)", header, netlist) + f"""
Vdd vdd 0 {{vdd}}
Xbias vdd 0 vdd vbn vbp bias
{lpf_forced}
Cload vctrl 0 5f
.control
set num_threads=1
op
print v(vctrl) v(iin) v(vbn)
.endc
.end
"""
    out = _run(work, "filter_op", txt)
    vals = {}
    for n in ("vctrl", "iin", "vbn"):
        m = re.search(r"^v\(" + n + r"\)\s*=\s*([-+0-9.eE]+)", out, re.M)
        if not m:
            raise NoiseError(f"filter operating point: no v({n})")
        vals[n] = float(m.group(1))
    vmid, viin = vals["vctrl"], vals["iin"]
    lpf_free, _ = _lpf_line(netlist, "0", rtrim=rtrim, vdd=vdd)
    # iin reaches viin through a noiseless 100 Mohm (a VCCS): a DC point exists, and the
    # integrator's pole moves to about -1/(100 Mohm x 0.5 pF) = -2e4 rad/s (3 kHz), far below
    # the 1 MHz that the budget starts from; no noise of its own enters.
    # The current that leaks out of iin through the off forcing and trim gates (about 0.1 nA)
    # drops some mV on the 100 Mohm, so the source is corrected from the operating point (the
    # follower's gain is near 1), at most four times, as the filter bench does.
    for attempt in range(5):
        txt = _deck_head("filter at mid control: AC and noise", header, netlist) + f"""
Vdd vdd 0 {{vdd}}
Xbias vdd 0 vdd vbn vbp bias
{lpf_free}
Cload vctrl 0 5f
Vset nset 0 {viin:.6f}
Gbig iin nset iin nset 1e-8
Iac 0 iin dc 0 ac 1
.control
set num_threads=1
set filetype=binary
set wr_singlescale
op
print v(vctrl) v(iin)
ac {NOISE_SWEEP}
let hr = real(v(vctrl))
let hi = imag(v(vctrl))
wrdata filter_ac.dat hr hi
noise v(vctrl) Iac {NOISE_SWEEP} 1
setplot noise1
write filter_noise.raw all
.endc
.end
"""
        out = _run(work, "filter_noise", txt)
        m = re.search(r"^v\(vctrl\)\s*=\s*([-+0-9.eE]+)", out, re.M)
        if not m:
            raise NoiseError("filter AC deck: no operating point")
        vop = float(m.group(1))
        if abs(vop - vmid) <= 0.002:
            break
        viin += vmid - vop
    if abs(vop - vmid) > 0.01:
        raise NoiseError(f"filter AC deck: vctrl {vop:.4f} V, not within 10 mV of the forced "
                         f"mid {vmid:.4f} V")
    d = _read_cols(os.path.join(work, "filter_ac.dat"), 3)
    fz, z = d[:, 0], d[:, 1] + 1j * d[:, 2]
    f, tot, devs = _noise_contrib(os.path.join(work, "filter_noise.raw"))
    if len(f) != len(fz) or not np.allclose(f, fz, rtol=1e-6):
        raise NoiseError("filter: AC and noise grids differ")
    bias = sum((v[0] for k, v in devs.items() if ".xbias." in k), np.zeros_like(f))
    filt = tot - bias
    log(f"filter: mid control {vmid:.4f} V (iin {viin:.4f} V, vbn {vals['vbn']:.4f} V); "
        f"vctrl noise at 10 MHz {np.sqrt(np.interp(1e7, f, tot)) * 1e9:.2f} nV/rtHz "
        f"(bias {np.sqrt(np.interp(1e7, f, bias)) * 1e9:.2f})")
    return dict(vmid=vmid, viin=viin, vbn=vals["vbn"], f=f, z=z, s_filter=filt, s_bias=bias,
                trim_ports=trim, top=sorted(devs.items(), key=lambda kv: -np.interp(1e7, f,
                                                                              kv[1][0]))[:5])


PFD_TW = 1.0e-9          # the PFD on-time deck: the reference source's first rising edge
PFD_ALIGN_TOL = 0.25e-12 # fb's edge within this of refc's at the PFD's inputs, else it fails


def pfd_on_deck(header, netlist, icp, viin, rref, t_fb):
    """The PFD (loaded by the pump at code icp, output held at viin) with the reference driven as
    the core's pin is driven: a source with 10 ps edges (first rising edge PFD_TW) through rref ohm
    (the clock buffer's measured output resistance, benches/lib/bitdrive.py, as the loop bench's
    core decks) onto the pin ref with its wire, then refbuf, whose branch refc is the PFD's
    reference input (circuits/rotrak_core.sp); refs carries its wire. fb an ideal pulse whose first
    rising edge starts at t_fb; sel an ideal window."""
    if not rref > 0:
        raise NoiseError(f"PFD deck: no reference source resistance ({rref!r})")
    return _deck_head("PFD reset pulse with coincident edges", header, netlist) + f"""
Vdd vdd 0 {{vdd}}
Xbias vdd 0 vdd vbn vbp bias
{_bits("c", icp, 6, "{vdd}")}
Vref ref_drv 0 PULSE(0 {{vdd}} {PFD_TW:.3e} 10p 10p 1n 4n)
Rref_drv ref_drv ref {rref:.1f}
Cw_ref ref 0 {{cwire}}
Xrb vdd 0 ref refc refs refbuf
Cw_refs refs 0 {{cwire}}
Vfb fb 0 PULSE(0 {{vdd}} {t_fb:.6e} 10p 10p 1n 4n)
Vsel sel 0 PULSE(0 {{vdd}} 0.7n 10p 10p 0.5n 4n)
Xp vdd 0 refc fb sel up upb dn dnb pfd
Xcp vdd 0 vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 out cpump
Cw_up up 0 {{cwire}}
Cw_upb upb 0 {{cwire}}
Cw_dn dn 0 {{cwire}}
Cw_dnb dnb 0 {{cwire}}
Vout out 0 {viin:.6f}
.option method=trap
.control
set num_threads=1
set filetype=binary
save v(upb) v(dn) v(refc) v(fb)
tran 0.2p 1.6n 0 0.5p
write pfd_pulse.raw
.endc
.end
"""


def _first_rise(t, v, level, what):
    e = _edges(t, v, level, 0.0)
    if len(e) == 0:
        raise NoiseError(f"PFD pulse: {what} never rises through {level:.3f} V")
    return float(e[0])


def _pfd_fb_aligned(work, header, netlist, vdd, icp, viin, log):
    """The PFD on-time deck run with fb's edge on refc's: a first run with fb at PFD_TW gives the
    reference's delay through the driver and refbuf (refc's mid-supply crossing against fb's),
    the second puts fb's crossing there; the second must show them within PFD_ALIGN_TOL.
    Returns the second run's waveforms."""
    rref = bitdrive.resistance(work, header, log=log, cell=bitdrive.CLOCK_CELL)
    t_fb = PFD_TW
    for k in range(2):
        _run(work, "pfd_pulse", pfd_on_deck(header, netlist, icp, viin, rref, t_fb))
        d = _read_raw(os.path.join(work, "pfd_pulse.raw"))
        spice.check_reached(d["time"], 1.6e-9, "PFD pulse transient")
        skew = (_first_rise(d["time"], d["v(refc)"], vdd / 2, "refc")
                - _first_rise(d["time"], d["v(fb)"], vdd / 2, "fb"))
        if k == 0:
            t_fb += skew
    if abs(skew) > PFD_ALIGN_TOL:
        raise NoiseError(f"PFD pulse: fb's edge {skew * 1e12:.3f} ps from refc's after the "
                         "alignment")
    log(f"PFD on-time deck: the reference through {rref:.0f} ohm and refbuf; refc's edge "
        f"{(t_fb - PFD_TW) * 1e12:.2f} ps after the source's, fb placed on it "
        f"({skew * 1e12:+.3f} ps)")
    return d


def pump_noise(work, header, netlist, vdd, icp, viin, log):
    """cpump with its bias, code icp, UP and DN on, output held at viin: one-sided current noise
    PSD (A^2/Hz) of the output, split into pump and bias devices; and the PFD's on-time."""
    txt = _deck_head("pump on (UP and DN), output held", header, netlist) + f"""
Vdd vdd 0 {{vdd}}
Xbias vdd 0 vdd vbn vbp bias
{_bits("c", icp, 6, "{vdd}")}
Vupb upb 0 0
Vup up 0 {{vdd}}
Vdn dn 0 {{vdd}}
Vdnb dnb 0 0
Xcp vdd 0 vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 out cpump
Vam out nh 0
Vh nh 0 dc {viin:.6f} ac 1
Hs ns 0 Vam 1
* the operating points' marker (1, then 2), printed with each: a failed second point, whose
* print would repeat the first's values, fails
Vmk mk 0 0
Rmk mk 0 1k
.control
set num_threads=1
set filetype=binary
alter Vmk dc = 1
op
print v(mk) i(Vam)
noise v(ns) Vh {NOISE_SWEEP} 1
setplot noise1
write pump_noise.raw all
setplot const
alter Vdn dc = 0
alter Vmk dc = 2
op
echo "UP alone"
print v(mk) i(Vam)
.endc
.end
"""
    # a singular-matrix warning that dynamic gmin stepping recovers from is not a failure (as in
    # the ring's decks; a "failed" stepping still is): the UP-alone point at some codes starts
    # singular at the mirror's node pd (docs/failures/noise-ring-dc-point.md, "Seen next")
    out = _run(work, "pump_noise", txt, allow=("warning: singular matrix",))
    from .model_meas import MeasError, marked_values
    try:
        inet, iup = marked_values(out, "i(vam)", [1, 2], "pump deck")
    except MeasError as e:
        raise NoiseError(str(e)) from e
    iup = abs(iup)
    if not 0.5 * icp * 0.5e-6 < iup < 2 * icp * 0.5e-6:
        raise NoiseError(f"pump: UP current {iup * 1e6:.2f} uA at code {icp}")
    f, tot, devs = _noise_contrib(os.path.join(work, "pump_noise.raw"))
    bias = sum((v[0] for k, v in devs.items() if ".xbias." in k), np.zeros_like(f))
    # on-time: the PFD with coincident edges at its inputs, loaded by the pump; the reference
    # reaches the PFD as in the core (pfd_on_deck), fb is placed on refc's edge
    d = _pfd_fb_aligned(work, header, netlist, vdd, icp, viin, log)
    t = d["time"]
    widths = []
    for name, sign in (("v(upb)", -1), ("v(dn)", 1)):
        v = sign * (d[name] - vdd / 2)
        on = v > 0
        if on[0] or on[-1] or on.sum() < 3:
            raise NoiseError(f"PFD pulse: {name} has no single pulse")
        dt = np.diff(t)
        # width: time above the mid level, from the crossings (trapezoid of the indicator)
        i0 = np.nonzero(~on[:-1] & on[1:])[0]
        i1 = np.nonzero(on[:-1] & ~on[1:])[0]
        if len(i0) != 1 or len(i1) != 1:
            raise NoiseError(f"PFD pulse: {name} crosses mid-supply more than twice")
        ta = t[i0[0]] + (0 - v[i0[0]]) * dt[i0[0]] / (v[i0[0] + 1] - v[i0[0]])
        tb = t[i1[0]] + (0 - v[i1[0]]) * dt[i1[0]] / (v[i1[0] + 1] - v[i1[0]])
        widths.append(tb - ta)
    t_on = float(np.mean(widths))
    log(f"pump: code {icp}, UP {iup * 1e6:.3f} uA, net on-state current {inet * 1e9:.1f} nA; on-state noise at 10 MHz "
        f"{np.sqrt(np.interp(1e7, f, tot)) * 1e12:.3f} pA/rtHz (bias "
        f"{np.sqrt(np.interp(1e7, f, bias)) * 1e12:.3f}); PFD on-time (upb {widths[0] * 1e12:.1f}"
        f" ps, dn {widths[1] * 1e12:.1f} ps) {t_on * 1e12:.1f} ps")
    return dict(f=f, s_pump=tot - bias, s_bias=bias, t_on=t_on, widths=widths, inet=inet, iup=iup)


# The ring's loads in the core (rotrak_core.sp): out drives the divider's clock inverter, the
# select gate and the output buffer; fb the PFD and the select gate; y the select gate (its selm
# drives the ring's sel net, its PFD line selp the PFD). The divider (85 devices) is
# replaced by its clock input stage, an rvt 2+2-fin inverter as in the divider, loaded by the
# fins that its node ck drives there (6 pmos, 8 nmos): it keeps the load on out and cuts the
# transient's cost. inj_en = 0 and last = 0: the ring free-runs; ref = 0.
RING_LOADS = """Xsel vdd 0 last y ref inj_en selp out fb sel sel_gate
Xpfd vdd 0 ref fb selp up upb dn dnb pfd
Xbuf vdd 0 out clk_out outbuf
Cload clk_out 0 20f
Nck_p dck out vdd vdd pmos_rvt l=20n nfin=2
Nck_n dck out 0 0 nmos_rvt l=20n nfin=2
Nckl_p dckl dck vdd vdd pmos_rvt l=20n nfin=6
Nckl_n dckl dck 0 0 nmos_rvt l=20n nfin=8
Cw_dck dck 0 {cwire}
Cw_dckl dckl 0 {cwire}
Vlast last 0 0
Vinj inj_en 0 0
Cw_sel sel 0 {cwire}
Cw_selp selp 0 {cwire}
Cw_out out 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_last last 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
"""
RING_NODES = ("y", "out", "fb")
# Kick charges: out and fb carry the banks (a few fF); y, driven by the mux's unstarved inverter,
# has a fast edge on a small node, where 30 aC moved the ISF by 20 % between +q and -q at 4 GHz
# (docs/failures/noise-isf-floor.md), so it gets less.
KICK_Q = {"y": 8e-18, "out": 20e-18, "fb": 20e-18}
KICK_WIDTH = 1e-12       # s: half width of the triangular current pulse
N_UNIFORM = 12           # kicks per node at uniformly spread phases
DENSE = (-0.08, -0.056, -0.032, -0.008, 0.016, 0.04)   # phase offsets of the dense kicks around
                         # each of the node's two mid-swing crossings (the ISF peaks near them)
PAIR_OFFSET = -0.02      # the linearity pairs: one at each crossing of each node, this early
SPACING = 3              # periods between kicks (plus the rise of their phase; the kicks are
                         # sorted by phase so that two kicks lie at least 3 periods apart)
T_SETTLE = 2.0e-9        # the first kick comes after this
T_PRE = 2.6e-9           # the pre-run that measures the period and the crossings
T_PRE_STEP = 1e-12       # max step of the pre-run
RING_STEPS = 110         # max step of the kick runs: the period over this (1.5 ps at 6 GHz), at
                         # most 2 ps (the step trap's limit in the tool notes). Against
                         # T/166 the jitter moves by 0.6 % and the control run's floor rises to
                         # about a tenth of the kicks' steps (docs/failures/model-bench-cost.md)
RING_STEPS_RETRY = 249   # a trapped pair of kick runs is made again at the period over this (the
                         # pair at T/166 fell into the trap at tt, N = 24, and passed at T/249:
                         # docs/failures/model-bench-cost.md)


def _kick_plan(t_edge, t_est, cross):
    """Kicks: (node, time, charge sign, kind: u uniform, d dense, p pair). t_edge: an out rising edge of the pre-run, t_est its
    period, cross: node -> its two mid-swing crossing phases after that edge (0..1).
    For each node N_UNIFORM kicks at the phases (m + 1/2) / N_UNIFORM (the nodes offset by a
    third of that step) and six dense ones around each crossing (DENSE); all of them sorted by
    phase, the nodes interleaved, one every SPACING periods plus the rise of the phase (a period
    more where the phase falls back). Then the linearity pairs: at each node's crossings
    (+ PAIR_OFFSET) a +q kick and SPACING periods later a -q kick at the same phase. The phases
    are planned on the pre-run; the ISF uses the phases measured in the control run."""
    base = t_edge + math.ceil((T_SETTLE - t_edge) / t_est) * t_est
    seq = []
    for n, node in enumerate(RING_NODES):
        for m in range(N_UNIFORM):
            seq.append(((m + 0.5) / N_UNIFORM + n / (len(RING_NODES) * N_UNIFORM)) % 1.0)
            seq[-1] = (node, seq[-1], 1, "u")
        for c in cross[node]:
            seq += [(node, (c + o) % 1.0, 1, "d") for o in DENSE]
    seq.sort(key=lambda x: x[1])
    pairs = sorted(((node, (c + PAIR_OFFSET) % 1.0) for node in RING_NODES
                    for c in cross[node]), key=lambda x: x[1])
    for node, ph in pairs:
        seq += [(node, ph, 1, "p"), (node, ph, -1, "p")]
    plan, n_per, last = [], 0, None
    for node, ph, sgn, kind in seq:
        if last is not None:
            n_per += SPACING + (1 if ph < last else 0)
        plan.append((node, base + (n_per + ph) * t_est, sgn, kind))
        last = ph
    return plan


def _ring_deck(header, netlist, title, vdd, band, ndiv, vmid, plan, q, tstop, tmax, saves=None):
    """The ring's transient deck. saves: the vectors to save (default the three stage nodes;
    "all" for every node, as the pre-run does to find the ring's inner nodes)."""
    saves = saves or "v(out) v(fb) v(y)"
    src = []
    for node in RING_NODES:
        if not plan:
            break
        pts = ["0 0"]
        for nd, t, sgn, *_ in plan:
            if nd != node:
                continue
            ip = sgn * (q[node] if q else 0.0) / KICK_WIDTH
            pts.append(f"{t - KICK_WIDTH:.6e} 0 {t:.6e} {ip:.6e} {t + KICK_WIDTH:.6e} 0")
        src.append(f"Ik_{node} 0 {node} PWL({' '.join(pts)})")
    return _deck_head(title, header, netlist) + f""".include {ROOT}/circuits/ring.sp
Vdd vdd 0 PWL(0 0 100p {{vdd}})
Vc vctrl 0 {vmid:.6f}
Vref ref 0 0
{_bits("b", band, 5, "PWL(0 0 100p {vdd})")}
Xring vdd 0 vctrl ref sel b0 b1 b2 b3 b4 out fb y ring
{RING_LOADS}
{chr(10).join(src)}
.option method=trap
.control
set num_threads=1
set filetype=binary
save {saves}
tran 0.5p {tstop:.10e} 0 {tmax:.3e} uic
write ring.raw
.endc
.end
"""


def _ring_run(work, name, header, netlist, vdd, band, ndiv, vmid, plan, q, tstop, tmax,
              saves=None):
    sub = os.path.join(work, name)
    os.makedirs(sub, exist_ok=True)
    _run(sub, name, _ring_deck(header, netlist, name, vdd, band, ndiv, vmid, plan, q, tstop,
                               tmax, saves))
    d = _read_raw(os.path.join(sub, "ring.raw"))
    spice.check_reached(d["time"], tstop, name)
    return d


def _edges(t, v, level, t0):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    e = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return e[e > t0]


def ring_isf(work, header, netlist, vdd, band, ndiv, vmid, log):
    """ISF of the free-running ring at each stage node from charge kicks (see the module's
    docstring). Returns a dict with the phases and h (s/C) per node, the floor, the period and the
    control run's waveforms."""
    # a short free run first: the period, so that the kicks' phases are planned on it (the
    # linearity pairs' -q kick lands at the +q kick's phase)
    # it saves every node, so that the ring's inner nodes (x<subckt>.<node> below xring, not the
    # devices' own internal nodes) are known: the control run saves them for the DC points'
    # nodesets (ring_noise_points)
    pre = _ring_run(work, "ring_pre", header, netlist, vdd, band, ndiv, vmid, [], 0.0, T_PRE,
                    T_PRE_STEP, saves="all")
    inner = ring_inner_nodes(pre)
    if not inner:
        raise NoiseError("ring pre-run: no inner node of xring among the saved vectors")
    lvl = 0.5 * (pre["v(out)"][pre["time"] > 1e-9].max() + pre["v(out)"][pre["time"] > 1e-9].min())
    e_pre = _edges(pre["time"], pre["v(out)"], lvl, 1.5e-9)
    if e_pre.size < 4:
        raise NoiseError(f"ring pre-run: {e_pre.size} out edges after 1.5 ns")
    t_est = float(np.mean(np.diff(e_pre)))
    e_last = float(e_pre[-2])
    cross = {}
    for node in RING_NODES:
        tp, vp = pre["time"], pre[f"v({node})"]
        w = (tp >= e_last - 0.3 * t_est) & (tp < e_last + 0.7 * t_est)   # one period
        mid = 0.5 * (vp[tp > 1e-9].max() + vp[tp > 1e-9].min())
        up = _edges(tp[w], vp[w], mid, 0.0)
        dn = _edges(tp[w], -vp[w], -mid, 0.0)
        if up.size != 1 or dn.size != 1:
            raise NoiseError(f"ring pre-run: {node} crosses mid-swing {up.size} and {dn.size} "
                             f"times in a period")
        cross[node] = (float((up[0] - e_last) / t_est) % 1.0, float((dn[0] - e_last) / t_est) % 1.0)
    plan = _kick_plan(e_last, t_est, cross)
    tmax = min(t_est / RING_STEPS, 2e-12)
    tstop = plan[-1][1] + 3.2 * t_est
    saves = "v(out) v(fb) v(y) " + " ".join(f"v({n})" for n in inner)

    def pair(step):
        """The control and the kicked run at one max step (the ISF is their difference)."""
        a = time.time()
        c = _ring_run(work, "ring_ctrl", header, netlist, vdd, band, ndiv, vmid, plan, None,
                      tstop, step, saves=saves)
        b = time.time()
        k = _ring_run(work, "ring_kick", header, netlist, vdd, band, ndiv, vmid, plan, KICK_Q,
                      tstop, step)
        return c, k, a, b, time.time()

    # the kit's step trap (docs/failures/step-trap-cause.md): the trap is the simulator's, so as
    # in every bench a trapped run is made once more at a finer step; here both runs of the pair
    # (spice.run_group_trap_retry), so that the kicked run and its control keep one step
    logs = [os.path.join(work, n, n + ".log") for n in ("ring_ctrl", "ring_kick")]
    (ctrl, kick, t0, t1, t2), tmax = spice.run_group_trap_retry(
        pair, logs, tmax, min(t_est / RING_STEPS_RETRY, 2e-12), log=log,
        what="ring: the control and the kicked run")
    tc, vc = ctrl["time"], ctrl["v(out)"]
    late = tc > 1e-9
    level = 0.5 * (vc[late].max() + vc[late].min())
    e_c = _edges(tc, vc, level, 1e-9)
    e_k = _edges(kick["time"], kick["v(out)"], level, 1e-9)
    if e_c.size != e_k.size or e_c.size < 50:
        raise NoiseError(f"ring runs: {e_c.size} and {e_k.size} out edges")
    t_k = np.array([p[1] for p in plan])
    sgn = np.array([p[2] for p in plan], float)
    qk = np.array([KICK_Q[p[0]] for p in plan])
    phase, h, step, floor = isf_from_edges(e_c, e_k, t_k, sgn * qk)
    per = float(np.median(np.diff(e_c[e_c > T_SETTLE])))
    isf, isf_u = {}, {}
    lin = []
    nodes = np.array([p[0] for p in plan])
    kind = np.array([p[3] for p in plan])
    hh = h.copy()
    keep = sgn > 0
    for a in range(len(plan) - 1):
        b = a + 1
        if kind[a] == "p" and sgn[a] > 0 and sgn[b] < 0 and nodes[a] == nodes[b]:
            lin.append((nodes[a], phase[a], h[a], h[b]))
            hh[a] = 0.5 * (h[a] + h[b])     # the pair's mean: the even-order term cancels
    for node in RING_NODES:
        sel = (nodes == node) & keep
        isf[node] = (phase[sel], hh[sel])
        su = (nodes == node) & (kind == "u")
        isf_u[node] = (phase[su], h[su])
    hmax = max(np.abs(v[1]).max() for v in isf.values())
    floor_rms = float(np.sqrt(np.mean(floor ** 2)))
    step_rms = float(np.sqrt(np.mean(step ** 2)))
    lin_dev = [abs(hb - ha) / hmax for _, _, ha, hb in lin]
    log(f"ring: band {band}, vctrl {vmid:.4f} V: {1 / per / 1e9:.4f} GHz; {len(plan)} kicks of "
        f"{'/'.join(f'{KICK_Q[n] * 1e18:.0f}' for n in RING_NODES)} aC (y/out/fb) in one transient ({tstop * 1e9:.1f} ns, max step "
        f"{tmax * 1e12:.2f} ps; control run "
        f"{t1 - t0:.0f} s, kicked run {t2 - t1:.0f} s)")
    log(f"ring: steps rms {step_rms * 1e15:.1f} fs, largest {np.abs(step).max() * 1e15:.1f} fs; "
        f"simulator floor (control run, the same measure) rms {floor_rms * 1e15:.2f} fs, largest "
        f"{np.abs(floor).max() * 1e15:.2f} fs; linearity (+q against -q at one phase, "
        f"{len(lin)} pairs): worst {100 * max(lin_dev):.2f} % of the largest |h|")
    return dict(isf=isf, isf_uniform=isf_u, cross=cross, period=per, floor_rms=floor_rms, floor_max=float(np.abs(floor).max()),
                step_rms=step_rms, step_max=float(np.abs(step).max()), lin=lin,
                lin_worst=float(max(lin_dev)), ctrl=ctrl, edges=e_c, level=level, hmax=hmax,
                inner=inner,
                n_kicks=len(plan), tstop=tstop, sim_s=(t1 - t0, t2 - t1))


# how far outside the rails a DC node may lie and still be a solution (junction drops and the
# solver's tolerance, well under one device's forward drop)
DC_RAIL_MARGIN = 0.1


def dc_outside(dc, vdd, margin=DC_RAIL_MARGIN):
    """Names of the nodes of a DC point (dict node -> V) that lie outside [-margin, vdd + margin]
    or are not finite: such a point is no solution of a circuit fed by 0 and vdd alone."""
    return [n for n, v in dc.items()
            if not math.isfinite(v) or v < -margin or v > vdd + margin]


def _dc_values(out, nodes, what, log_name):
    """The `print v(node)` values of an op, every node or NoiseError."""
    dc = {}
    for n in nodes:
        m = re.search(r"^v\(" + re.escape(n) + r"\)\s*=\s*([-+0-9.eE]+)", out, re.M | re.I)
        if not m:
            raise NoiseError(f"{what}: no DC value of {n} in {log_name}")
        dc[n] = float(m.group(1))
    return dc


N_BIAS = 24              # DC bias points along the cycle
# log lines of a ring bias point's deck that are not failures by themselves: the singular-matrix
# warnings that a stepping recovers from, and a gmin stepping that failed when a later stepping
# of ngspice's cascade completed (stepping_recovered; the point must then lie within the rails:
# at tt, N = 24, band 5, 0.346 V, point 2 failed dynamic and true gmin stepping without its
# nodeset and source stepping completed; docs/failures/noise-ring-dc-point.md, "Seen again")
RING_ALLOW = ("warning: singular matrix", "warning: dynamic gmin stepping failed",
              "warning: true gmin stepping failed")
# the ring's .noise sweep: 1 MHz (flicker), 100 MHz (white), and on to 10 GHz, so that the white
# part can also be read at the oscillation's frequency (a check of taking it as white: sources
# behind a capacitance, the banks' switches and the mirror behind Cpg, change between the two)
RING_NOISE_SWEEP = "dec 2 1e6 1e10"
N_FINE = 480             # phase grid on which the ISF and the noise are combined


def ring_noise_points(work, header, netlist, vdd, band, vmid, ctrl, edges, inner, log):
    """.noise of the ring's devices at N_BIAS DC bias points along one cycle of the control run:
    the stage nodes y, out and fb held at their voltages there by sources; for each held node the
    one-sided noise current PSD per device from 1 MHz to 10 GHz (RING_NOISE_SWEEP). Returns
    phases, white (A^2/Hz, at 100 MHz; white_hf: read at the ring's frequency, for the check) and
    flicker coefficient K (A^2, from 1 MHz) per node and device.

    Each point is its own deck, whose .nodeset gives the ring's inner nodes (`inner`: the
    stages' sp and vpg, the mux's m, selb and seld, the banks' x_i and bb_i; saved by the
    control run) their transient voltages at that instant. A nodeset only starts the Newton
    iteration: ngspice holds it in the first iterations and then lets the node go, so the DC
    point is the circuit's own with nothing but y, out and fb held (the same noise as the
    source-stepped solution within 1e-6, docs/failures/noise-ring-dc-point.md;
    without it, one deck that solved each point from the last one needed gmin and source
    stepping on the ring of the band plan). A gmin stepping that fails is accepted only when a
    later stepping of ngspice's cascade completes (stepping_recovered) and the point lies within
    the rails; a point left without a solution fails the budget.

    A DC point is a solution only if every printed node lies within the rails (dc_outside):
    ngspice can end its gmin stepping on a point far outside them (at 0.30 fF a bank's bb1 and
    x1 at -5e15 V from the nodeset's start, whose noise then gave a 222298 ps figure:
    docs/failures/noise-budget-trap-and-wire.md). Such a point is solved once more without its
    nodeset (the circuit's own stepping from zero); if it is still outside, the budget fails."""
    t, = (ctrl["time"],)
    j0 = int(np.searchsorted(edges, T_SETTLE + 20 * (edges[1] - edges[0])))
    ta, tb = edges[j0], edges[j0 + 1]
    phases = np.arange(N_BIAS) / N_BIAS
    tt = ta + phases * (tb - ta)
    vals = {n: np.interp(tt, t, ctrl[f"v({n})"]) for n in RING_NODES}
    ivals = {n: np.interp(tt, t, ctrl[f"v({n})"]) for n in inner}
    hold = "\n".join(f"Vam_{n} {n} nh_{n} 0\nVh_{n} nh_{n} 0 dc {{v_{n}}} ac 1\n"
                     f"Hs_{n} ns_{n} 0 Vam_{n} 1" for n in RING_NODES)
    sub = os.path.join(work, "ring_noise")
    os.makedirs(sub, exist_ok=True)
    white = {n: {} for n in RING_NODES}
    flick = {n: {} for n in RING_NODES}
    white_hf = {n: {} for n in RING_NODES}
    f_out = 1.0 / float(np.median(np.diff(edges)))
    dc_dev = np.zeros((N_BIAS, len(inner)))
    stepped = resolved = 0
    t0 = time.time()
    for j in range(N_BIAS):
        lines, names = [], []
        for k, n in enumerate(RING_NODES):
            lines.append(f"noise v(ns_{n}) Vh_{n} {RING_NOISE_SWEEP} 1")
            lines.append(f"setplot noise{2 * k + 1}")
            lines.append(f"write rn_{j}_{n}.raw all")
            lines.append("setplot const")
            names.append((n, f"rn_{j}_{n}.raw"))
        nodeset = "\n".join(f".nodeset v({n})={ivals[n][j]:.6f}" for n in inner)
        params = " ".join(f"v_{n}={vals[n][j]:.6f}" for n in RING_NODES)
        txt = _deck_head(f"ring devices at bias point {j} of {N_BIAS} (phase {phases[j]:.4f} of "
                         "the cycle)", header, netlist) + f"""\
.include {ROOT}/circuits/ring.sp
.param {params}
Vdd vdd 0 {{vdd}}
Vc vctrl 0 {vmid:.6f}
Vref ref 0 0
Vsel sel 0 0
{_bits("b", band, 5, "{vdd}")}
Xring vdd 0 vctrl ref sel b0 b1 b2 b3 b4 out fb y ring
{hold}
* the inner nodes start from their transient voltages at this instant (a start only: ngspice
* lets them go after its first iterations)
{nodeset}
* the off bits' capacitor nodes of the banks float behind off switches: 1 Gohm from every node
* to ground gives them a DC path (near ground); negligible against the devices elsewhere
.option rshunt=1e9
.control
set num_threads=1
set filetype=binary
op
{chr(10).join(f"print v({n})" for n in inner)}
{chr(10).join(lines)}
.endc
.end
"""
        out = _run(sub, f"rn_{j}", txt, allow=RING_ALLOW)
        if not stepping_recovered(out):
            raise NoiseError(f"ring bias point {j}: a gmin stepping failed and no stepping "
                             f"completed after it; see rn_{j}.log")
        dc = _dc_values(out, inner, f"ring bias point {j}", f"rn_{j}.log")
        bad = dc_outside(dc, vdd)
        if bad:
            # not a solution of the circuit: once more from the circuit's own start
            os.replace(os.path.join(sub, f"rn_{j}.log"), os.path.join(sub, f"rn_{j}_outside.log"))
            log(f"ring noise: bias point {j}'s DC point lies outside the rails ("
                + ", ".join(f"{n} {dc[n]:.4g} V" for n in bad[:3])
                + f"); solved again without its nodeset (log kept as rn_{j}_outside.log)")
            out = _run(sub, f"rn_{j}", txt.replace(nodeset, "* (no nodeset: see rn_"
                                                   f"{j}_outside.log)"),
                       allow=RING_ALLOW)
            if not stepping_recovered(out):
                raise NoiseError(f"ring bias point {j}: a gmin stepping failed and no stepping "
                                 f"completed after it; see rn_{j}.log")
            dc = _dc_values(out, inner, f"ring bias point {j}", f"rn_{j}.log")
            bad = dc_outside(dc, vdd)
            if bad:
                raise NoiseError(f"ring bias point {j}: the DC point lies outside the rails with "
                                 "and without its nodeset (" + ", ".join(
                                     f"{n} {dc[n]:.4g} V" for n in bad[:3]) + f"); see rn_{j}.log")
            resolved += 1
        if re.search(r"gmin stepping|source stepping", out, re.I):
            stepped += 1
        for i, n in enumerate(inner):
            dc_dev[j, i] = dc[n] - ivals[n][j]
        # every analysis must have written its spectrum
        for n, fn in names:
            f, tot, devs = _noise_contrib(os.path.join(sub, fn))
            i1, i100 = (int(np.argmin(np.abs(np.log(f / x)))) for x in (1e6, 1e8))
            if len(f) != 9 or abs(f[i1] / 1e6 - 1) > 1e-6 or abs(f[i100] / 1e8 - 1) > 1e-6:
                raise NoiseError(f"{fn}: frequencies {f}")
            for dev, (s, fl) in devs.items():
                white[n].setdefault(dev, np.zeros(N_BIAS))[j] = max(s[i100] - fl[i100], 0.0)
                flick[n].setdefault(dev, np.zeros(N_BIAS))[j] = fl[i1] * f[i1]
                white_hf[n].setdefault(dev, np.zeros(N_BIAS))[j] = max(float(
                    loglog_interp([f_out], f, np.maximum(s - fl, 1e-60))[0]), 0.0)
    # how far the DC point's inner nodes lie from the transient's (the quasi-static assumption:
    # docs/noise.md): the largest difference by node
    worst = np.abs(dc_dev).max(axis=0)
    order = np.argsort(-worst)
    log(f"ring noise: {N_BIAS} bias points x {len(RING_NODES)} nodes in {time.time() - t0:.0f} s"
        f" ({N_BIAS} decks, {len(inner)} inner nodes set by .nodeset; {stepped} needed gmin or "
        f"source stepping; {resolved} solved again without the nodeset, their first point outside the "
        f"rails); inner nodes at DC against the transient, largest differences: "
        + ", ".join(f"{inner[i]} {1e3 * worst[i]:.1f} mV" for i in order[:6]))
    return dict(phases=phases, white=white, flick=flick, vals=vals, stepped=stepped,
                resolved=resolved, white_hf=white_hf, f_out=f_out,
                dc_dev={n: dc_dev[:, i] for i, n in enumerate(inner)})


# ----------------------------------------------------------------------------------------------
# The budget
# ----------------------------------------------------------------------------------------------

# 40 points a decade, 100 kHz to 100 MHz (1 MHz and 100 MHz on the grid). It stays below
# fref / 2: at multiples of fref the cyclostationary average folds the ring's near-carrier noise.
F_PLOT = np.logspace(5, 8, 121)


def _filter_ss(filter_tf, fz, z):
    """(A, B, C) of Z(s): from filter_tf (python-control TransferFunction, or (num, den) in s,
    V/A), else the dominant three poles of the measured Z as the filter bench fits them
    (benches/lib/poles.py, dominant_poles)."""
    import scipy.signal
    if filter_tf is None:
        from . import poles
        try:
            fit = poles.dominant_poles(fz, z)
        except poles.FitError as e:
            raise NoiseError(f"the filter's dominant-pole fit failed: {e}") from e
        num, den = [float(fit.chosen.k_dominant.real)], np.real(np.poly(fit.poles))
        how = (f"dominant three poles of the kept {fit.chosen.nzeros} zeros / {fit.chosen.npoles}"
               f" poles fit (rms relative residual {fit.chosen.resid:.2e})")
    else:
        if hasattr(filter_tf, "num"):
            num = np.squeeze(np.asarray(filter_tf.num[0][0], float))
            den = np.squeeze(np.asarray(filter_tf.den[0][0], float))
        else:
            num, den = (np.atleast_1d(np.asarray(x, float)) for x in filter_tf)
        how = "filter_tf as given"
    a, b, c, d = scipy.signal.tf2ss(num, den)
    if np.any(np.abs(d) > 0):
        raise NoiseError("the filter's transfer must be strictly proper")
    return (a, b, c), how, (np.atleast_1d(num), np.atleast_1d(den))


def _wrap(f, fo):
    return np.mod(np.asarray(f, float) + fo / 2, fo) - fo / 2


def _plot(path, f, curves, free, jitter_ps, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    for name, l_dbc in curves.items():
        ax.semilogx(f, l_dbc, lw=1.2, label=name)
    ax.semilogx(f, free, "k:", lw=0.9, label="ring free-running")
    ax.axvspan(*JITTER_BAND, color="0.92", zorder=0)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title + f": {jitter_ps:.3f} ps rms, 1 to 100 MHz", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    top = max(np.max(v) for v in curves.values())
    ax.set_ylim(top - 80, top + 20)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def _plot_isf(path, rng, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    c, ec = rng["ctrl"], rng["edges"]
    j0 = int(np.searchsorted(ec, T_SETTLE + 5 * rng["period"]))
    ta, tb = ec[j0], ec[j0 + 1]
    tt = np.linspace(ta, tb, 400)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=80, sharex=True)
    for node in RING_NODES:
        a1.plot((tt - ta) / (tb - ta), np.interp(tt, c["time"], c[f"v({node})"]), label=node)
        ph, h = rng["isf"][node]
        o = np.argsort(ph)
        a2.plot(ph[o], h[o] * 1e-3, ".-", ms=4, label=node)
    a1.set_ylabel("V")
    a1.set_title(title, fontsize=9)
    a2.set_ylabel("h (ps/fC)")
    a2.set_xlabel("phase after the rising mid-swing crossing of out")
    for a in (a1, a2):
        a.grid(alpha=0.3)
        a.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def run(work_dir, header, netlist, vdd, ndiv, band, icp, rtrim, kd_s_per_v, filter_tf=None,
        log=print, corner="", ring_vctrl=None):
    """The noise budget at one corner and mode (see the module's docstring and docs/noise.md).

    work_dir: a folder for the decks and the plot; header, netlist: the corner's header (models,
    .temp, .param vdd rscale cscale cwire) and the leaf cells (signoff's SIGNOFF_HEADER and
    SIGNOFF_NETLIST); vdd (V); ndiv (16 or 24); band (0..31), icp (pump code 1..63), rtrim (filter
    trim code 0..31; an lpf without trim ports fails), kd_s_per_v: the ring's period
    change per volt at that band (s/V, negative), as the loop measures it; filter_tf: the filter's
    transfer iin -> vctrl (V/A) for the loop, else the measured one, fitted; ring_vctrl: the
    control voltage at which the ring's ISF and noise are taken (V), by default the filter's
    mid control voltage.

    Returns a dict: jitter_ps (the specification's figure), share_pct {ring, pump, filter, bias}
    (shares of the jitter's variance, which add to 100), jitter_ps_by_source, and the measured
    parts (floor of the ISF run, PFD on-time, vctrl noise, ...); writes phase_noise.png."""
    t_start = time.time()
    os.makedirs(work_dir, exist_ok=True)
    ndiv, band, icp = int(ndiv), int(band), int(icp)
    if ndiv not in (16, 24) or not 0 <= band <= 31 or not 1 <= icp <= 63:
        raise NoiseError(f"bad mode or codes: ndiv {ndiv}, band {band}, icp {icp}")
    if not kd_s_per_v < 0:
        raise NoiseError(f"kd_s_per_v must be negative (got {kd_s_per_v})")
    spice.check_cells(netlist, ["inj_mux", "starved_inv", "cap_bank", "cpump", "lpf", "bias",
                                "pfd", "sel_gate", "outbuf", "refbuf"])
    fo = ndiv / TREF
    to = 1 / fo
    flt = filter_noise(work_dir, header, netlist, vdd, rtrim, log)
    pmp = pump_noise(work_dir, header, netlist, vdd, icp, flt["viin"], log)
    v_ring = flt["vmid"] if ring_vctrl is None else float(ring_vctrl)
    rng = ring_isf(work_dir, header, netlist, vdd, band, ndiv, v_ring, log)
    pts = ring_noise_points(work_dir, header, netlist, vdd, band, v_ring, rng["ctrl"],
                            rng["edges"], rng["inner"], log)
    # the ISF (from the kicks' phases) and the device noise (from the bias points) are both
    # interpolated, periodically and linearly, onto a fine phase grid before they are combined
    fine = np.arange(N_FINE) / N_FINE
    isf_f = {n: periodic_interp(fine, *rng["isf"][n]) for n in RING_NODES}
    wh_f = {n: {d: periodic_interp(fine, pts["phases"], v) for d, v in pts["white"][n].items()}
            for n in RING_NODES}
    fl_f = {n: {d: periodic_interp(fine, pts["phases"], v) for d, v in pts["flick"][n].items()}
            for n in RING_NODES}
    D, C, per_dev = ring_rates(fine, isf_f, wh_f, fl_f)
    by_node = {n: ring_rates(fine, {n: isf_f[n]}, wh_f, fl_f)[:2] for n in RING_NODES}
    # the ISF's resolution: the same combination from the uniform kicks alone
    D_u, C_u, _ = ring_rates(fine, {n: periodic_interp(fine, *rng["isf_uniform"][n])
                                    for n in RING_NODES}, wh_f, fl_f)
    log(f"ring: white rate from the {N_UNIFORM} uniform kicks a node alone {D_u / D:.3f} of "
        f"that from all kicks (flicker {C_u / max(C, 1e-300):.3f})")
    # the white part read at the ring's frequency instead of 100 MHz (a check, not the figure)
    whf_f = {n: {d: periodic_interp(fine, pts["phases"], v) for d, v in pts["white_hf"][n].items()}
             for n in RING_NODES}
    D_hf, _, per_hf = ring_rates(fine, isf_f, whf_f, fl_f)
    moved = sorted(per_hf, key=lambda d: -abs(per_hf[d][0] - per_dev[d][0]))[:4]
    log(f"ring: white rate with each device's PSD read at {pts['f_out'] / 1e9:.3f} GHz instead of "
        f"100 MHz: {D_hf / D:.3f} of D; largest moves: " + ", ".join(
            f"{d} {100 * per_dev[d][0] / D:.1f} -> {100 * per_hf[d][0] / D:.1f} % of D"
            for d in moved))
    D24, C24, _ = ring_rates(pts["phases"], {n: periodic_interp(pts["phases"], *rng["isf"][n])
                                             for n in RING_NODES}, pts["white"], pts["flick"])
    log(f"ring: white rate D {D:.4e} s (on the {N_BIAS} bias points alone {D24:.4e}), flicker "
        f"C {C:.4e} ({C24:.4e}); by node: " + ", ".join(
            f"{n} {100 * by_node[n][0] / D:.1f} % of D, {100 * by_node[n][1] / max(C, 1e-300):.1f}"
            f" % of C" for n in RING_NODES))
    sigma_per = math.sqrt(rng["period"] * D / 2)

    # the loop per reference cycle
    zss, how, (znum, zden) = _filter_ss(filter_tf, flt["f"], flt["z"])
    sys_l = mdll_lifted(zss, kd_s_per_v, pmp["iup"], ndiv)
    rho = float(np.max(np.abs(np.linalg.eigvals(sys_l[0]))))
    if rho >= 1:
        raise NoiseError(f"the per-cycle loop is unstable (spectral radius {rho:.4f})")

    # inputs: two-sided PSDs of the per-period timing errors (s^2/Hz), functions of f
    fz, absz = flt["f"], np.abs(flt["z"])
    duty = pmp["t_on"] / TREF
    gp = gated_psd(fz, pmp["f"], pmp["s_pump"], duty, 1 / TREF)
    gb = gated_psd(fz, pmp["f"], np.maximum(pmp["s_bias"], 1e-60), duty, 1 / TREF)
    v_pump = gp * absz ** 2                                 # one-sided V^2/Hz at vctrl
    v_bias = gb * absz ** 2 + flt["s_bias"]
    v_filt = flt["s_filter"]

    def vsrc(tab):
        return lambda f: 0.5 * loglog_interp(f, fz, np.maximum(tab, 1e-60))

    def ring_in(f):
        fw = np.abs(_wrap(f, fo))
        return to ** 2 * (D / 2 + C / (2 * np.maximum(fw, 1.0)) * np.sinc(fw / fo) ** 2)

    def budget(kd, sys_, v_pump_):
        inputs = {"ring": ring_in}
        for name, tab in (("pump", v_pump_), ("filter", v_filt), ("bias", v_bias)):
            sv = vsrc(tab)
            inputs[name] = (lambda sv_: lambda f: period_average_psd(f, sv_, kd, fo))(sv)
        psd = {k: lifted_psd(sys_, F_PLOT, fn, fo, ndiv) for k, fn in inputs.items()}
        return psd, {k: integrate_jitter(F_PLOT, v) for k, v in psd.items()}

    out_psd, jit = budget(kd_s_per_v, sys_l, v_pump)
    # the ring's part split into its white and flicker parts
    ring_w = integrate_jitter(F_PLOT, lifted_psd(sys_l, F_PLOT, lambda f: np.full_like(
        np.asarray(f, float), to ** 2 * D / 2), fo, ndiv))
    total = math.sqrt(sum(v ** 2 for v in jit.values()))
    share = {k: 100 * v ** 2 / total ** 2 for k, v in jit.items()}

    # what a ring of half the tuning gain would give (the band plan may narrow each band's
    # tuning): Kd / 2 with the pump code doubled (alpha held), the pump's noise measured again at
    # that code; the ring's own noise and ISF are kept as measured (a narrower ring's are not
    # known here), so this is the Kvco-driven part's move only.
    icp2 = min(2 * icp, 63)
    pmp2 = pump_noise(work_dir, header, netlist, vdd, icp2, flt["viin"], log)
    gp2 = gated_psd(fz, pmp2["f"], pmp2["s_pump"], pmp2["t_on"] / TREF, 1 / TREF)
    sys_h = mdll_lifted(zss, kd_s_per_v / 2, pmp2["iup"], ndiv)
    _, jit_h = budget(kd_s_per_v / 2, sys_h, gp2 * absz ** 2)
    total_h = math.sqrt(sum(v ** 2 for v in jit_h.values()))

    l_dbc = {k: 10 * np.log10((2 * np.pi * fo) ** 2 * v) for k, v in out_psd.items()}
    l_dbc["total"] = 10 * np.log10((2 * np.pi * fo) ** 2 * sum(out_psd.values()))
    free = 10 * np.log10((2 * np.pi * fo) ** 2 * (D / 2 + C / (2 * F_PLOT)) / (2 * np.pi * F_PLOT)
                         ** 2)
    _plot_isf(os.path.join(work_dir, "isf.png"), rng,
              f"rotrak ring{', ' + corner if corner else ''}, band {band}, vctrl "
              f"{v_ring:.3f} V: stage voltages and ISF from the kicks")
    png = os.path.join(work_dir, "phase_noise.png")
    _plot(png, F_PLOT, l_dbc, free, total * 1e12,
          f"rotrak noise budget{', ' + corner if corner else ''}, N = {ndiv}, band {band}, "
          f"code {icp}")
    with open(os.path.join(work_dir, "phase_noise.csv"), "w") as fh:
        fh.write("# generated by benches/lib/noise_budget.py: output phase noise L(f), dBc/Hz\n")
        fh.write("f_hz," + ",".join(l_dbc) + ",ring_free\n")
        for i, f in enumerate(F_PLOT):
            fh.write(f"{f:.6e}," + ",".join(f"{l_dbc[k][i]:.3f}" for k in l_dbc) +
                     f",{free[i]:.3f}\n")

    top_ring = sorted(per_dev.items(), key=lambda kv: -kv[1][0])[:6]
    i1 = int(np.argmin(np.abs(F_PLOT - 1e6)))
    i10 = int(np.argmin(np.abs(F_PLOT - 1e7)))
    res = dict(
        jitter_ps=total * 1e12, share_pct=share,
        jitter_ps_by_source={k: v * 1e12 for k, v in jit.items()},
        l_1mhz_dbc=float(l_dbc["total"][i1]), l_10mhz_dbc=float(l_dbc["total"][i10]),
        ring_free_l_1mhz_dbc=float(free[i1]), ring_free_l_10mhz_dbc=float(free[i10]),
        ring_period_jitter_fs=sigma_per * 1e15, ring_white_rate=D, ring_flicker_rate=C,
        ring_freq_ghz=1e-9 / rng["period"], isf_floor_rms_fs=rng["floor_rms"] * 1e15,
        isf_floor_max_fs=rng["floor_max"] * 1e15, isf_step_rms_fs=rng["step_rms"] * 1e15,
        isf_step_max_fs=rng["step_max"] * 1e15, isf_lin_worst_pct=100 * rng["lin_worst"],
        isf_kicks=rng["n_kicks"], isf_hmax_ps_per_fc=rng["hmax"] * 1e12 * 1e-15,
        pfd_on_ps=pmp["t_on"] * 1e12, pump_up_ua=pmp["iup"] * 1e6, vmid_v=flt["vmid"],
        ring_vctrl_v=v_ring,
        filter_model=how, loop_radius=rho, trim_ports=flt["trim_ports"],
        top_ring_devices=[(k, v) for k, v in top_ring], png=png,
        kd_half_jitter_ps=total_h * 1e12, kd_half_icp=icp2, ring_white_jitter_ps=ring_w * 1e12,
        ring_flicker_jitter_ps=math.sqrt(max(jit["ring"] ** 2 - ring_w ** 2, 0.0)) * 1e12,
        ring_white_by_node_pct={n: 100 * by_node[n][0] / D for n in RING_NODES},
        isf_uniform_white_ratio=D_u / D, ring_white_hf_ratio=D_hf / D,
        ring_dc_stepped=pts["stepped"],
        kd_half_by_source={k: v * 1e12 for k, v in jit_h.items()},
        minutes=(time.time() - t_start) / 60)
    log(f"noise budget: jitter {total * 1e12:.4f} ps rms (1 to 100 MHz, both sidebands); "
        + ", ".join(f"{k} {jit[k] * 1e12:.4f} ps ({share[k]:.1f} %)" for k in jit)
        + f"; {res['minutes']:.2f} min")
    return res
