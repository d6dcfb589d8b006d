"""rotrak loop filter `lpf`: design equations, the real-follower trim and the sampling effect.

Method: pole-zero positioning ("Design of High-Order Delay-Locked Loops for Frequency
Selectivity", chapter 2, tables 2.1 and 2.2, and section 3.3.1): the closed loop is the third-order
Gaussian, so the filter must be

    F(s) = (B0 wc^3 / alpha) / (s (s^2 + B2 wc s + B1 wc^2)),  B0 = 4.2144, B2 = 4.2677, B1 = 6.9529

(specification, section 1). The circuit is an integrating capacitor C0 on iin followed by a
unity-gain Sallen-Key (R1 iin-m, R2 m-p, C1 m-vctrl, C2 p-vss) around a follower. With an ideal
follower (nodal analysis of iin, m, p; vctrl = v(p)):

    iin / vctrl = s [ (C0 + C2) + s ((R1 + R2) C0 C2 + R2 C1 C2) + s^2 C0 R1 R2 C1 C2 ]

so, matching the target term by term,

    C0 + C2                             = B1 alpha / (B0 wc)        (= 1.6498 alpha / wc)
    (C0 + C2) / (C0 R1 R2 C1 C2)        = B1 wc^2
    (R1 + R2) / (R1 R2 C1) + 1/(R1 C0)  = B2 wc

Three equations, five values: C1 and C2 are chosen (area, noise, follower load), C0 follows from
the first, and R1 from a quadratic (R2 = P / R1, P = (C0 + C2) / (B1 wc^2 C0 C1 C2)):

    R1^2 / (P C1) - B2 wc R1 + (1/C1 + 1/C0) = 0

The real follower (gain gm/(gm+go) below 1, output resistance 1/(gm+go), a mirror pole, input and
output capacitance) and the wire loads move the poles, and the follower's output resistance in
series with C1 adds a complex zero pair above the biquad. `trim` solves the full small-signal network
(modified nodal analysis; poles as generalised eigenvalues) for C0, R1 and R2 so that the pair that
the filter bench's own three-pole fit (benches/lib/poles.py, same band) finds, and the
low-frequency gain A/(s Ctot), meet the target with the follower in place. AIM_SHIFT then takes out
the offset that the transistor bench measured against this model at tt (one iteration).

Run `python model/filter_design.py` to print the values, the predicted poles, the noise and the
sampling-effect figures.
"""
import numpy as np
import scipy.linalg
import scipy.optimize

import os
import sys
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches.lib import poles  # noqa: E402  (the bench's own fit and band)

B0, B1, B2 = 4.2144, 6.9529, 4.2677        # normalised L(s) = B0 / (s^3 + B2 s^2 + B1 s)
WC = 2 * np.pi * 10e6                       # closed-loop bandwidth, rad/s
ALPHA = 2.0e-5                              # loop gain Kp Kd N, A/V (architecture page)
TREF = 4e-9                                 # 250 MHz reference
KT = 1.380649e-23 * 298.15                  # 25 C

# Free choices (see circuits/lpf.sp): C2 = 50 fF, C1 = 100 fF; the root with the larger R1.
C1_CHOICE = 100e-15
C2_CHOICE = 50e-15
ROOT = "high"

# Follower small-signal parameters at tt, vctrl = 0.40 V (ngspice op of the 5-transistor follower of
# circuits/lpf.sp in a scratch deck with an ideal 10 uA reference, 2026-12-18: slvt pair nfin=128
# l=40n, slvt mirror nfin=128 l=40n, tail 80 uA): gm of one input device 1.18 mS, go = gds(pair) +
# gds(mirror) = 23.7 uS; input capacitance Cgd 1.45 fF plus half of Cgs 2.63 fF (the tail follows
# half the input); output capacitance: drains 2.9 fF, NB's bootstrapped gate about 2 fF, the bench's
# 5 fF ring stand-in and wire, 11 fF in all; mirror pole gm(pmos) 1.03 mS over 2 x 5.4 fF + drains.
FOLLOWER_TT = dict(gm=1.18e-3, go=2.37e-5, cin=2.8e-15, cout=11e-15, wm=7.9e10)
CWIRE = 0.15e-15
# Measured offset (transistor bench's fitted pair minus this model's fitted pair, rad/s) that the
# final trim takes out: signoff sim signoff/rotrak.toml filter --corner tt, 2026-12-18, on the values
# trimmed with no shift (C0 459.74 fF, R1 127.72 k, R2 60.239 k): fitted pair -1.34091e8 + j9.97917e7
# against the model's -1.34074e8 + j9.73303e7.
AIM_SHIFT = complex(-1.725e4, 2.4614e6)


def target(alpha=ALPHA, wc=WC):
    """Target gain K, coefficients a1, a0 of s^2 + a1 s + a0, and the three poles."""
    k = B0 * wc ** 3 / alpha
    a1, a0 = B2 * wc, B1 * wc ** 2
    pair = np.roots([1.0, a1, a0])
    pair = pair[np.argsort(pair.imag)][::-1]  # +j first
    return k, a1, a0, np.array([0.0, pair[0], pair[1]])


def ideal_values(alpha=ALPHA, wc=WC, c1=C1_CHOICE, c2=C2_CHOICE, root=ROOT):
    """C0, R1, R2 for an ideal follower (equations in the module's docstring)."""
    k, a1, a0, _ = target(alpha, wc)
    ct = a0 / k
    c0 = ct - c2
    if c0 <= 0:
        raise ValueError("C2 larger than C0 + C2")
    p = ct / (a0 * c0 * c1 * c2)
    disc = a1 ** 2 - 4 * (1 / c1 + 1 / c0) / (p * c1)
    if disc < 0:
        raise ValueError("no real R1 for this C1, C2")
    sg = -1 if root == "low" else 1
    r1 = (a1 + sg * np.sqrt(disc)) * p * c1 / 2
    return dict(C0=c0, C1=c1, C2=c2, R1=r1, R2=p / r1)


# --- time-constant trim (circuits/lpf.sp, circuits/rc_cal.sp) -------------------------------------
# R1 and R2 are each a fixed base in series with five binary-weighted segments, each shorted by a
# pmos_slvt switch whose gate is its trim bit (bit 0: gate at vss, switch on, segment shorted; bit 1:
# gate at vdd, off, segment in). At tt the array is exactly linear: R(code) = R (K0 + code D), a
# larger code a larger R. Range K0 .. K0 + 31 D = 0.76 .. 1.38 of nominal, nominal (k = 1) at code 12:
# the needed factor is 1/(rscale cscale) = 0.7905 (ss, ss_cold) .. 1.3072 (ff) (the transistor
# figures at the corners moved that to 0.7931 and 1.3029), which leaves 3.5 % (low side) and 5.6 %
# (high side) for the replica's and the follower's own corner spread.
TRIM_K0 = 0.76
TRIM_D = 0.02
TRIM_NOM = 12
TRIM_BITS = 5
# Switch sizes (fins) of the R1 and R2 arrays: their on-resistance at tt and 4/7 of vdd is 0.14 of
# the array's step (R1 11.56 k fin / 32 = 361 ohm against 2.65 k; R2 in the same ratio).
SW_NFIN_R1 = 32
# pmos_slvt nfin=1 l=20n as a switch (gate at vss, body at vdd), node at 4/7 of vdd (the forced mid):
# on-resistance times fins, and the node capacitance (both terminals tied) on and off per fin.
# Scratch ngspice runs (dc of 1 mV across nfin=10 and 20; ac at 100 MHz), build/scratch, 2026-12-19.
SWITCH = {
    "tt": dict(ron_fin=11.56e3, con_fin=0.0612e-15, coff_fin=0.0226e-15),
    "ss": dict(ron_fin=17.4e3, con_fin=0.0524e-15, coff_fin=0.0211e-15),
    "ss_cold": dict(ron_fin=15.3e3, con_fin=0.0529e-15, coff_fin=0.0211e-15),
    "ff": dict(ron_fin=10.8e3, con_fin=0.0740e-15, coff_fin=0.0240e-15),
}
CORNERS = {"tt": (1.00, 1.00), "ss": (1.15, 1.10), "ss_cold": (1.15, 1.10), "ff": (0.85, 0.90)}


def trim_k(code):
    """Trim factor of R1 and R2 at a code (at tt; linear in the code)."""
    return TRIM_K0 + TRIM_D * code


def array_values(rnom, nfin, ron_fin=None):
    """Written values (at rscale = 1) of a trimmed resistor: (base, [seg0..seg4]).

    With the switch's on-resistance Ron = ron_fin / nfin (tt), a shorted segment is seg || Ron; the
    segments are sized so that opening switch i adds exactly 2^i D rnom (seg^2 / (seg + Ron) =
    2^i D rnom), and the base so that code 0 gives K0 rnom: R(code) = rnom (K0 + code D) at tt."""
    ron = (SWITCH["tt"]["ron_fin"] if ron_fin is None else ron_fin) / nfin
    segs = []
    for i in range(TRIM_BITS):
        a = TRIM_D * rnom * 2 ** i
        segs.append((a + np.sqrt(a * a + 4 * a * ron)) / 2)
    base = rnom * TRIM_K0 - sum(s * ron / (s + ron) for s in segs)
    if base <= 0:
        raise ValueError("switch on-resistance too large for the base")
    return base, segs


def _build(elems, nodes):
    """G and C from element tuples ('R'|'C', a, b, value); node '0' is ground."""
    idx = {n: i for i, n in enumerate(nodes)}
    n = len(nodes)
    G = np.zeros((n, n))
    C = np.zeros((n, n))
    for kind, a, b, val in elems:
        M, y = (G, 1.0 / val) if kind == "R" else (C, val)
        ia, ib = idx.get(a), idx.get(b)
        if ia is not None:
            M[ia, ia] += y
        if ib is not None:
            M[ib, ib] += y
        if ia is not None and ib is not None:
            M[ia, ib] -= y
            M[ib, ia] -= y
    return G, C, idx


def _trimmed_chain(name, a, b, rnom, nfin, code, corner, rs, cwire, msb_first=False):
    """Elements of a trimmed resistor from a (array end) to b: five segments with their switches
    (LSB next to a, or MSB next to a), then the base. Returns (elements, internal nodes)."""
    sw = SWITCH[corner]
    base, segs = array_values(rnom, nfin)
    ron = sw["ron_fin"] / nfin
    elems, nodes = [], []
    prev = a
    order = range(TRIM_BITS - 1, -1, -1) if msb_first else range(TRIM_BITS)
    for j, i in enumerate(order):
        nxt = f"{name}{j + 1}"
        nodes.append(nxt)
        elems.append(("R", prev, nxt, segs[i] * rs))
        on = not (code >> i) & 1
        if on:
            elems.append(("R", prev, nxt, ron))
        c = (sw["con_fin"] if on else sw["coff_fin"]) * nfin / 2
        elems += [("C", prev, "0", c), ("C", nxt, "0", c), ("C", nxt, "0", cwire)]
        prev = nxt
    elems.append(("R", prev, b, base * rs))
    return elems, nodes


def _mna(v, fol, cwire, code=None, corner="tt"):
    """G and C matrices of the filter with a behavioural follower.

    Unknowns: v(iin), v(m), v(p), v(vctrl), x (mirror state), then the trim arrays' inner nodes.
    Follower output current gm (vp - vo)/2 + gm x/2 - go vo, with (1 + s/wm) x = vp - vo: half the
    pair's signal reaches the output directly, half through the PMOS mirror's pole.
    v without 'nfin1' is the untrimmed filter (plain R1, R2); with it, R1 and R2 are trimmed
    resistors (array at the iin end of R1 and at the m end of R2) at `code` (default TRIM_NOM), and
    the passives take the corner's rscale and cscale."""
    rs, cs = CORNERS[corner]
    elems = []
    inner = []
    if "nfin1" in v:
        code = TRIM_NOM if code is None else code
        ends1 = ("iin", "m") if v.get("r1_end", "iin") == "iin" else ("m", "iin")
        ends2 = ("m", "p") if v.get("r2_end", "m") == "m" else ("p", "m")
        msb = v.get("msb_first", False)
        e, n = _trimmed_chain("a", *ends1, v["R1"], v["nfin1"], code, corner, rs, cwire, msb)
        elems += e; inner += n
        e, n = _trimmed_chain("b", *ends2, v["R2"], v["nfin2"], code, corner, rs, cwire, msb)
        elems += e; inner += n
    else:
        elems += [("R", "iin", "m", v["R1"] * rs), ("R", "m", "p", v["R2"] * rs)]
    elems += [("C", "iin", "0", v["C0"] * cs), ("C", "p", "0", v["C2"] * cs + cwire + fol["cin"]),
              ("C", "m", "0", cwire), ("C", "vctrl", "0", fol["cout"]),
              ("C", "m", "vctrl", v["C1"] * cs)]
    nodes = ["iin", "m", "p", "vctrl", "x"] + inner
    G, C, idx = _build(elems, nodes)
    gm, go, wm = fol["gm"], fol["go"], fol["wm"]
    P, O, X = idx["p"], idx["vctrl"], idx["x"]
    # follower: KCL at vctrl, current leaving = -(gm/2 (vp - vo) + gm/2 x - go vo)
    G[O, P] -= gm / 2; G[O, O] += gm / 2 + go; G[O, X] -= gm / 2
    # mirror state: x + (s/wm) x - vp + vo = 0
    G[X, X] += 1.0; C[X, X] += 1 / wm; G[X, P] -= 1.0; G[X, O] += 1.0
    return G, C


def network_poles(v, fol=FOLLOWER_TT, cwire=CWIRE, code=None, corner="tt"):
    """All finite poles of the network, sorted by magnitude."""
    G, C = _mna(v, fol, cwire, code, corner)
    ev = scipy.linalg.eig(G, -C, right=False)
    ev = ev[np.isfinite(ev)]
    return ev[np.argsort(np.abs(ev))]


def network_response(v, f, fol=FOLLOWER_TT, cwire=CWIRE, code=None, corner="tt"):
    """vctrl / iin (ohm) at frequencies f."""
    G, C = _mna(v, fol, cwire, code, corner)
    b = np.zeros(G.shape[0]); b[0] = 1.0
    return np.array([np.linalg.solve(G + 2j * np.pi * fi * C, b)[3] for fi in np.atleast_1d(f)])


def dominant(v, fol=FOLLOWER_TT, cwire=CWIRE, code=None, corner="tt"):
    """The integrator's pole and the complex pair (upper half first)."""
    ev = network_poles(v, fol, cwire, code, corner)
    p0 = ev[0]
    pair = [e for e in ev[1:] if e.imag > 0]
    pair = min(pair, key=abs)
    return p0, pair


def pole_error_pct(p0, pair, wc=WC, alpha=ALPHA):
    """The specification's figure: complex pair 100 |p - pt|/|pt|, integrator 100 |p0|/wc."""
    pt = target(alpha, wc)[3][1]
    return max(100 * abs(pair - pt) / abs(pt), 100 * abs(p0) / wc)


def fitted_dominant(v, fol=None, cwire=CWIRE, code=None, corner="tt"):
    """The poles that the filter bench's fit (benches/lib/poles.py, same band) finds in the model."""
    fol = FOLLOWER_TT if fol is None else fol
    f = np.logspace(np.log10(poles.FIT_FMIN), np.log10(poles.FIT_FMAX), 61)
    p, _, resid = poles.fit_three_poles(f, network_response(v, f, fol, cwire, code, corner))
    p0, pa, _ = poles.split_poles(p)
    return p0, pa, resid


def trim(alpha=ALPHA, wc=WC, fol=None, cwire=CWIRE, c1=C1_CHOICE, c2=C2_CHOICE, root=ROOT,
         aim_shift=0j, fitted=True, arrays=None):
    """C0, R1, R2 such that the real network's complex pair and its gain A/(s Ctot) meet the target.

    fitted=True aims the pair that the bench's three-pole fit finds (the follower's output
    resistance puts a complex zero pair a few times above the biquad, which the fit absorbs);
    fitted=False aims the network's eigenvalue. aim_shift (rad/s) is subtracted from the aim: the
    measured offset between the transistor bench and this model, for the final trim.
    arrays = dict(nfin1=.., nfin2=..): R1 and R2 are trimmed resistors, solved at code TRIM_NOM
    (tt), their switches' on-resistance and capacitance included; R1 and R2 are then the
    nominal values (k = 1) of the trim law."""
    fol = FOLLOWER_TT if fol is None else fol
    v0 = ideal_values(alpha, wc, c1, c2, root)
    if arrays:
        v0 = dict(v0, **arrays)
    k, a1, a0, pt = target(alpha, wc)
    ct = a0 / k
    aim = pt[1] - aim_shift

    def resid(x):
        v = dict(v0, C0=v0["C0"] * x[0], R1=v0["R1"] * x[1], R2=v0["R2"] * x[2])
        if fitted:
            _, pair, _ = fitted_dominant(v, fol, cwire)
        else:
            _, pair = dominant(v, fol, cwire)
        s = 2j * np.pi * 1e3
        g = (network_response(v, 1e3, fol, cwire)[0] * s).real   # A / Ctot
        return [(pair.real - aim.real) / abs(pt[1]), (abs(pair.imag) - aim.imag) / abs(pt[1]),
                g * ct - 1.0]

    x = scipy.optimize.fsolve(resid, [1.0, 1.0, 1.0], xtol=1e-12)
    if max(abs(np.array(resid(x)))) > 1e-7:
        raise RuntimeError("trim did not converge")
    return dict(v0, C0=v0["C0"] * x[0], R1=v0["R1"] * x[1], R2=v0["R2"] * x[2])


def vctrl_noise_rms(v, f1=1e6, f2=100e6, fol=FOLLOWER_TT, cwire=CWIRE, n=400):
    """rms noise on vctrl from R1 and R2 (thermal, 25 C), integrated f1..f2."""
    G, C = _mna(v, fol, cwire)
    f = np.logspace(np.log10(f1), np.log10(f2), n)
    psd = np.zeros_like(f)
    for a, b, r in ((0, 1, v["R1"]), (1, 2, v["R2"])):
        for i, fi in enumerate(f):
            rhs = np.zeros(G.shape[0], complex)
            rhs[a] -= 1 / r; rhs[b] += 1 / r        # unit series voltage -> Norton pair
            psd[i] += 4 * KT * r * abs(np.linalg.solve(G + 2j * np.pi * fi * C, rhs)[3]) ** 2
    return float(np.sqrt(np.trapezoid(psd, f)))


def sampling_effect(tref=TREF, wc=WC, pade_order=5):
    """What the PFD's once-per-reference sampling does to the Gaussian loop.

    Continuous target: L(s) = B0 wc^3 / (s (s^2 + B2 wc s + B1 wc^2)).
    Exact sampled loop: the pump delivers one charge packet per reference period (an impulse of
    Icp e_k), and the injected ring's error e_k is the sum of the period errors over the N ring
    cycles of that reference period, i.e. the average of vctrl over the period. Impulse sampling
    followed by a boxcar average is exactly the zero-order-hold equivalent of L(s):
    G(z) = (1 - 1/z) Z{L(s)/s}, one reference period of delay included.
    Approximation: L(s) exp(-s tref/2) with a Pade delay.
    Computed in time normalised to 1/wc (tref -> wc tref = 0.2513), which keeps the state-space
    numerics sound. Returns overshoot of the phase step response (%), closed-loop peaking (dB) and
    -3 dB bandwidth (MHz) for each model."""
    import control as ct
    tn = wc * tref
    L = ct.tf([B0], [1.0, B2, B1, 0.0])
    w = np.logspace(-2, np.log10(0.999 * np.pi / tn), 6000)
    t = np.linspace(0, 40, 40001)
    num, den = ct.pade(tn / 2, pade_order)
    Gz = ct.sample_system(L, tn, method="zoh")
    models = {"ct": ct.feedback(L, 1), "pade": ct.feedback(L * ct.tf(num, den), 1),
              "z": ct.feedback(Gz, 1)}
    out = {}
    for name, T in models.items():
        tt = np.arange(0, 161) * tn if name == "z" else t
        _, y = ct.step_response(T, tt)
        mag = np.abs(ct.frequency_response(T, w).complex).ravel()
        below = np.nonzero(mag < 10 ** (-3 / 20))[0]
        out[name + "_overshoot_pct"] = 100 * max(float(np.max(y)) - 1.0, 0.0)
        out[name + "_peaking_db"] = 20 * np.log10(max(float(mag.max()), 1.0))
        out[name + "_bw_mhz"] = w[below[0]] * wc / 2 / np.pi / 1e6 if len(below) else float("nan")
    return out


def spice_lines(v):
    """Element values as written in circuits/lpf.sp."""
    return (f"C0 {v['C0']*1e15:.2f}f  C1 {v['C1']*1e15:.2f}f  C2 {v['C2']*1e15:.2f}f  "
            f"R1 {v['R1']/1e3:.3f}k  R2 {v['R2']/1e3:.3f}k")


def main():
    k, a1, a0, pt = target()
    print(f"target: K {k:.5e}  a1 {a1:.5e}  a0 {a0:.5e}  C0+C2 {a0/k*1e15:.2f} fF  "
          f"pair {pt[1]:.5e}")
    vi = ideal_values()
    print("ideal follower:", spice_lines(vi))
    p0, pair, res = fitted_dominant(vi)
    print(f"  with the tt follower in place, fitted pair {pair:.5e}  error "
          f"{pole_error_pct(p0, pair):.2f} %  (fit residual {res:.3f})")
    vt = trim(aim_shift=AIM_SHIFT)
    print(f"trimmed for the tt follower (aim shift {AIM_SHIFT:.3e}):", spice_lines(vt))
    p0, pair, res = fitted_dominant(vt)
    e0, ea = dominant(vt)
    print(f"  predicted poles: integrator {e0.real:.3e} (fitted {p0.real:.3e}) rad/s; pair as the "
          f"bench's fit finds it {pair:.5e} (fit residual {res:.3f}); network eigenvalue pair {ea:.5e}")
    print(f"  model's fitted error without the aim shift {pole_error_pct(p0, pair + AIM_SHIFT):.3f} %")
    for name, d in (("gm x0.7", dict(gm=0.7, go=0.7)), ("gm x1.3", dict(gm=1.3, go=1.3)),
                    ("cout x2", dict(cout=2.0)), ("cin x2", dict(cin=2.0))):
        fol = {kk: vv * d.get(kk, 1.0) for kk, vv in FOLLOWER_TT.items()}
        p0, pair, _ = fitted_dominant(vt, fol)
        print(f"  sensitivity, follower {name}: fitted error moves to "
              f"{pole_error_pct(p0, pair + AIM_SHIFT):.2f} %")
    print(f"  total C {(vt['C0']+vt['C1']+vt['C2'])*1e15:.1f} fF;  vctrl noise from R1, R2, "
          f"1-100 MHz: {vctrl_noise_rms(vt)*1e6:.0f} uV rms")
    print("  far poles (follower):", ", ".join(f"{e:.3e}" for e in network_poles(vt)[3:]))
    s = sampling_effect()
    print("sampling effect (Tref = 4 ns, wc = 2 pi 10 MHz):")
    for name, what in (("ct", "continuous Gaussian "), ("pade", "Pade delay Tref/2   "),
                       ("z", "exact z (ZOH equiv.)")):
        print(f"  {what}: step overshoot {s[name + '_overshoot_pct']:.3f} %  peaking "
              f"{s[name + '_peaking_db']:.3f} dB  -3 dB at {s[name + '_bw_mhz']:.2f} MHz")


if __name__ == "__main__":
    main()
