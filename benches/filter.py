#!/usr/bin/env python3
"""rotrak filter bench (signoff bench `filter`): the loop filter `lpf` against the Gaussian target.

Run from the project's root by `signoff sim signoff/rotrak.toml filter --corner tt`. signoff sets
SIGNOFF_HEADER (models, .temp, .param vdd rscale cscale cwire), SIGNOFF_NETLIST (the cells lpf and
bias), SIGNOFF_DIR (work folder), SIGNOFF_VDD and SPICE_USERINIT_DIR (its .spiceinit loads the
BSIM-CMG osdi). vbn comes from `bias` (en = vdd); fmid = flo = fhi = 0 unless said.
vctrl carries a fixed 5 fF stand-in for the ring's starving gates and their wire (not scaled by
cscale: it stands in for gate load, not for a written capacitor).

1. Reach: DC sweep with iin tied to a source from vss to vdd; vctrl with iin at vss and at vdd
   (vctrl_min_v, vctrl_max_v), the follower's least incremental gain over vctrl 0.25 to 0.55 V
   (follower_gain_min), and the iin voltage that puts vctrl at the mid control voltage 0.40 V.
2. Small-signal transfer vctrl / i(iin) at mid control: iin reaches that voltage through 1 GOhm, so a
   DC point exists; with C0 + C2 of about 0.51 pF this moves the integrator's pole to about
   -1/(1 GOhm x 0.51 pF) = -2.0e3 rad/s, 3e-5 of wc (0.003 % in the figure): negligible. AC sweep
   100 kHz to 1 GHz, 40 points a decade. The DC point must put vctrl within 5 mV of 0.40 V (the
   current that leaks out of iin through the off forcing gates, 37 pA at tt, drops tens of mV on
   the 1 GOhm, so the source is corrected from the operating point, at most four times; the leak is
   printed as iin_leak_pa).
3. Three-pole fit (benches/lib/poles.py: constant over a cubic, Sanathanan-Koerner iteration) over
   100 kHz to 100 MHz, where the integrator and the biquad dominate; the follower's far poles and the
   zero pair from its output resistance lie above. pole_error_pct is the specification's figure
   (row filter_poles): the largest of 100 |p - p_target| / |p_target| over the pair and
   100 |p0| / wc for the integrator. Also prints the parts and the fit's rms relative residual;
   a residual above 0.25 fails the bench.
4. Forcing: transient from vctrl at its low end (iin through 1 GOhm to vss); fhi, then flo, then fmid
   for 80 ns each (edges 20 ps), then released for 60 ns. Prints the forced levels, the longest time to
   settle within 1 % of each level, and the largest move of vctrl in the 20 ns after release.

Any failed simulation or missing value exits non-zero.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.lib import poles  # noqa: E402
from benches.lib import spice  # noqa: E402

VMID = 0.40
RBIG = 1e9
CLOAD = "5f"
AC_POINTS_PER_DECADE = 40
# A fit whose rms relative residual over the band exceeds this is not a three-pole response: the
# bench fails rather than report its poles (tt: 0.03).
MAX_RESIDUAL = 0.25


def env(name):
    v = os.environ.get(name)
    if not v:
        raise RuntimeError(f"{name} is not set (run by signoff)")
    return v



def head(header, netlist, title):
    return f"""* filter bench: {title}
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Xbias vdd vss vdd vbn vbp bias
Cload vctrl vss {CLOAD}
"""


def read_cols(path: Path, ncols):
    rows = []
    for ln in path.read_text().splitlines():
        parts = ln.split()
        if len(parts) != ncols:
            continue
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            continue
    if not rows:
        raise RuntimeError(f"no data in {path}")
    return np.array(rows)


def reach(work, header, netlist, vdd):
    deck = work / "reach.sp"
    data = work / "reach.dat"
    deck.write_text(head(header, netlist, "reach") + f"""Xlpf vdd vss vbn iin vctrl vss vss vss lpf
Vtie iin vss 0
.control
set num_threads=1
set wr_singlescale
dc Vtie 0 {vdd:.6f} 0.0025
wrdata {data.name} v(vctrl)
quit
.endc
.end
""")
    spice.run(str(deck))
    d = read_cols(data, 2)
    vin, vc = d[:, 0], d[:, 1]
    npts = int(round(vdd / 0.0025)) + 1
    if len(vin) < npts - 1 or abs(vin[-1] - vdd) > 2e-3:
        raise RuntimeError(f"reach sweep incomplete ({len(vin)} points, last {vin[-1]:.4f} V)")
    g = np.gradient(vc, vin)
    band = (vc >= 0.25) & (vc <= 0.55)
    if band.sum() < 10 or vc.min() > 0.25 or vc.max() < 0.55:
        raise RuntimeError(f"vctrl does not span 0.25 to 0.55 V ({vc.min():.3f} to {vc.max():.3f})")
    if np.any(np.diff(vc[band]) <= 0):
        raise RuntimeError("vctrl is not monotonic in iin over 0.25 to 0.55 V")
    vset = float(np.interp(VMID, vc[band], vin[band]))
    return float(vc[0]), float(vc[-1]), float(g[band].min()), float(g[band].max()), vset


def ac(work, header, netlist, vset, tag="ac", do_ac=True):
    deck = work / f"{tag}.sp"
    data = work / f"{tag}.dat"
    sweep = (f"ac dec {AC_POINTS_PER_DECADE} 1e5 1e9\n"
             "let hr = real(v(vctrl))\nlet hi = imag(v(vctrl))\n"
             f"wrdata {data.name} hr hi\n") if do_ac else ""
    deck.write_text(head(header, netlist, "small-signal transfer") + f"""Xlpf vdd vss vbn iin vctrl vss vss vss lpf
Rbig iin nset {RBIG:.3e}
Vset nset vss {vset:.6f}
Iac vss iin dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
op
print v(vctrl) v(iin)
{sweep}quit
.endc
.end
""")
    out = spice.run(str(deck))
    mv = re.search(r"^v\(vctrl\)\s*=\s*([-+0-9.eE]+)", out, re.M)
    mi = re.search(r"^v\(iin\)\s*=\s*([-+0-9.eE]+)", out, re.M)
    if not (mv and mi):
        raise RuntimeError(f"no operating point in the {tag} run")
    vop, viin = float(mv.group(1)), float(mi.group(1))
    leak = (vset - viin) / RBIG
    if not do_ac:
        return vop, viin, leak
    d = read_cols(data, 3)
    f, h = d[:, 0], d[:, 1] + 1j * d[:, 2]
    if len(f) < 4 * AC_POINTS_PER_DECADE or f[0] > 1.01e5 or f[-1] < 0.99e9:
        raise RuntimeError(f"ac sweep incomplete ({len(f)} points)")
    return vop, leak, f, h


def mid_point(work, header, netlist, vtie):
    """Source voltage behind Rbig that puts v(iin) at vtie (the tied iin voltage that gave
    vctrl = 0.40 V): the current leaking out of iin drops a voltage on Rbig, so the source is
    corrected from the operating point, at most four times."""
    vset = vtie
    for i in range(4):
        vop, viin, _ = ac(work, header, netlist, vset, tag=f"op{i}", do_ac=False)
        if abs(vop - VMID) < 1e-3:
            return vset
        vset += vtie - viin
    return vset


def forcing(work, header, netlist, vdd):
    tw, tr, edge = 80e-9, 60e-9, 20e-12
    t1 = 5e-9
    seq = [("fhi", t1), ("flo", t1 + tw), ("fmid", t1 + 2 * tw)]
    tstop = t1 + 3 * tw + tr
    src = []
    for name, t0 in seq:
        src.append(f"V{name} {name} vss PWL(0 0 {t0:.4e} 0 {t0 + edge:.4e} {vdd:.6f} "
                   f"{t0 + tw - edge:.4e} {vdd:.6f} {t0 + tw:.4e} 0)")
    deck = work / "force.sp"
    data = work / "force.dat"
    deck.write_text(head(header, netlist, "forcing") + f"""Xlpf vdd vss vbn iin vctrl fmid flo fhi lpf
Rbig iin vss {RBIG:.3e}
""" + "\n".join(src) + f"""
.control
set num_threads=1
set wr_singlescale
tran 10p {tstop:.4e} 0 10p
wrdata {data.name} v(vctrl)
quit
.endc
.end
""")
    spice.run(str(deck))
    d = read_cols(data, 2)
    t, v = d[:, 0], d[:, 1]
    if t[-1] < tstop * (1 - 1e-6):
        raise RuntimeError(f"forcing transient stopped at {t[-1]:.3e} s of {tstop:.3e} s")
    levels, settle = {}, []
    for name, t0 in seq:
        end = t0 + tw
        w = (t >= t0) & (t <= end)
        lvl = float(np.interp(end - 0.1e-9, t, v))
        levels[name] = lvl
        out = w & (np.abs(v - lvl) > 0.01 * lvl)
        last = t[out].max() if out.any() else t0
        settle.append(last - t0)
    trel = t1 + 3 * tw
    w = (t >= trel) & (t <= trel + 20e-9)
    drift = float(np.abs(v[w] - np.interp(trel, t, v)).max())
    return levels, max(settle), drift


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        spice.check_cells(Path(netlist), ["lpf", "bias"])
        vmin, vmax, gmin, gmax, vset = reach(work, header, netlist, vdd)
        vset = mid_point(work, header, netlist, vset)
        vop, leak, f, h = ac(work, header, netlist, vset)
        if abs(vop - VMID) > 5e-3:
            raise RuntimeError(f"ac operating point vctrl = {vop:.4f} V, not within 5 mV of {VMID}")
        p, k, resid = poles.fit_three_poles(f, h)
        if resid > MAX_RESIDUAL:
            raise RuntimeError(f"the three-pole fit does not describe the response in its band "
                               f"(rms relative residual {resid:.3f} > {MAX_RESIDUAL})")
        err, e0, ep = poles.pole_error_pct(p)
        p0, pa, pb = poles.split_poles(p)
        levels, tset, drift = forcing(work, header, netlist, vdd)
        vals = [vmin, vmax, gmin, err, e0, ep, resid, tset, drift] + list(levels.values())
        if not np.all(np.isfinite(vals)):
            raise RuntimeError("a figure is not finite")
    except (RuntimeError, ValueError, OSError, poles.FitError) as e:
        print(f"filter: FAILED: {e}", file=sys.stderr)
        return 1
    _, ta, _ = poles.target_poles()
    print(f"filter: fitted poles (rad/s): p0 {p0.real:.4e}, pair {pa.real:.5e} +- j{abs(pa.imag):.5e}"
          f" (target {ta.real:.5e} +- j{ta.imag:.5e}); fit band "
          f"{poles.FIT_FMIN:.0e} to {poles.FIT_FMAX:.0e} Hz")
    print(f"filter: gain k/wc^3 {k / poles.WC ** 3:.5e} ohm (target {4.2144 / 2e-5:.5e})")
    print(f"pole_error_pct = {err:.4f}")
    print(f"pair_error_pct = {ep:.4f}")
    print(f"integrator_error_pct = {e0:.5f}")
    print(f"fit_residual = {resid:.5f}")
    print(f"vctrl_min_v = {vmin:.4f}")
    print(f"vctrl_max_v = {vmax:.4f}")
    print(f"follower_gain_min = {gmin:.4f}")
    print(f"follower_gain_max = {gmax:.4f}")
    print(f"mid_vctrl_v = {vop:.4f}")
    print(f"iin_leak_pa = {leak * 1e12:.2f}")
    print(f"force_hi_v = {levels['fhi']:.4f}")
    print(f"force_lo_v = {levels['flo']:.4f}")
    print(f"force_mid_v = {levels['fmid']:.4f}")
    print(f"force_settle_ns = {tset * 1e9:.2f}")
    print(f"release_drift_mv = {drift * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
