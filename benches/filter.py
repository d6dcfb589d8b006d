#!/usr/bin/env python3
"""rotrak filter bench (signoff bench `filter`): the loop filter `lpf`, trimmed by the chip's own
RC calibration, against the Gaussian target.

Run from the project's root by `signoff sim signoff/rotrak.toml filter --corner tt`. signoff sets
SIGNOFF_HEADER (models, .temp, .param vdd rscale cscale cwire), SIGNOFF_NETLIST (the cells lpf,
bias and rc_cal), SIGNOFF_DIR (work folder), SIGNOFF_VDD and SPICE_USERINIT_DIR (its .spiceinit
loads the BSIM-CMG osdi). vbn comes from `bias` (en = vdd); fmid = flo = fhi = 0 unless said.
vctrl carries a fixed 5 fF stand-in for the ring's starving gates and their wire (not scaled by
cscale: it stands in for gate load, not for a written capacitor).

0. Trim: the calibration as the chip runs it (benches/lib/rccal.py: a 5-bit SAR on the replica
   `rc_cal` against the 250 MHz reference, one short transistor transient a step; it never reads
   rscale or cscale). Its code drives lpf's trim bits r0..r4 (DC levels vss / vdd) in every run
   below. Prints rtrim_code and the decision of each step; then rc_cal's supply current with
   en = 0 (rc_cal_off_static_na with the reference held low, rc_cal_off_running_ua with it
   running: the comparator's clock only).
1. Forcing: transient from vctrl at its low end (iin through 1 GOhm to vss); fhi, then flo, then
   fmid for 80 ns each (edges 20 ps), then released for 60 ns. Prints the forced levels, the longest
   time to settle within 1 % of each level, and the largest move of vctrl in the 20 ns after
   release. The forced mid (about 4/7 of vdd: 0.38 V at ss, 0.42 V at ff) is the mid control
   voltage at which the transfer is measured below.
2. Reach: DC sweep with iin tied to a source from vss to vdd; vctrl with iin at vss and at vdd
   (vctrl_min_v, vctrl_max_v), the follower's least and largest incremental gain over vctrl 0.25 to
   0.55 V (follower_gain_min/max) and over the forced span (force_lo_v to force_hi_v:
   follower_gain_forced_min), and the iin voltage that puts vctrl at the mid control voltage.
3. Small-signal transfer vctrl / i(iin) at mid control: iin reaches that voltage through 1 GOhm, so a
   DC point exists; with C0 + C2 of about 0.5 pF this moves the integrator's pole to about
   -1/(1 GOhm x 0.5 pF) = -2.0e3 rad/s, 3e-5 of wc (0.003 % in the figure): negligible. AC sweep
   100 kHz to 1 GHz, 40 points a decade. The DC point must put vctrl within 5 mV of the mid (the
   current that leaks out of iin through the off forcing gates drops tens of mV on the 1 GOhm, so
   the source is corrected from the operating point, at most four times; the leak is printed as
   iin_leak_pa).
4. Dominant-pole fit (benches/lib/poles.py, dominant_poles) over 100 kHz to 100 MHz. The band holds
   more than the integrator and the biquad: the complex zero pair from the follower's output
   resistance in series with C1 lowers |H| already within the band, and the follower's far pole adds
   phase (their figures at each corner: the failure note "filter: the three-pole fit's bias"). So
   rational models of rising order are fitted in turn (three poles; and the next pole; three poles
   and a zero pair; and the next pole; and the next two), each minimising the relative error, and
   the first whose rms relative residual over the band is at most 1e-5 is kept (the model kept at
   each corner, and its residual: the same note). Its three poles of least magnitude are reported;
   every other pole and every zero must lie at least 1.5 times further out.
   The kept model is fitted again minimising the absolute error (the relative error weighted by |H|,
   about four decades across the band) and the two figures must agree within 0.01 points
   (weighting_spread_pct). pole_error_pct is the specification's figure (row filter_poles) from the
   relative fit: the largest of 100 |p - p_target| / |p_target| over the pair and 100 |p0| / wc for
   the integrator. Also printed: the parts, the kept order (fit_zeros, fit_poles) and residual, the
   figure under the absolute weighting, the residual of each model tried, the other poles and the
   zeros, and, for comparison only, the figure and residual of the plain three-pole fit this bench
   used before (plain3_pole_error_pct, plain3_fit_residual; see the failure note "filter: the
   three-pole fit's bias"). No model holding, poles or zeros too close to the three, or the two
   weightings disagreeing fail the bench.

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
from benches.lib import rccal  # noqa: E402
from benches.lib import spice  # noqa: E402

RBIG = 1e9
CLOAD = "5f"
AC_POINTS_PER_DECADE = 40
# The ring's control range that the follower must cover with a gain near one.
VC_LO, VC_HI = 0.25, 0.55


def env(name):
    v = os.environ.get(name)
    if not v:
        raise RuntimeError(f"{name} is not set (run by signoff)")
    return v


def head(header, netlist, title, code):
    bits = "".join(f"Vr{i} r{i} vss {{vdd*{(code >> i) & 1}}}\n" for i in range(5))
    return (f"* filter bench: {title} (trim code {code})\n.include {header}\n.include {netlist}\n"
            "Vdd vdd 0 {vdd}\nVss vss 0 0\nXbias vdd vss vdd vbn vbp bias\n"
            f"Cload vctrl vss {CLOAD}\n" + bits)


LPF_QUIET = "Xlpf vdd vss vbn iin vctrl vss vss vss r0 r1 r2 r3 r4 lpf\n"
LPF_FORCED = "Xlpf vdd vss vbn iin vctrl fmid flo fhi r0 r1 r2 r3 r4 lpf\n"


def read_cols(path: Path, ncols):
    return spice.read_cols(path, ncols, RuntimeError)


def reach(work, header, netlist, vdd, code, vmid, vlo, vhi):
    deck = work / "reach.sp"
    data = work / "reach.dat"
    deck.write_text(head(header, netlist, "reach", code) + LPF_QUIET + f"""Vtie iin vss 0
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
    band = (vc >= VC_LO) & (vc <= VC_HI)
    if band.sum() < 10 or vc.min() > VC_LO or vc.max() < VC_HI:
        raise RuntimeError(f"vctrl does not span {VC_LO} to {VC_HI} V ({vc.min():.3f} to {vc.max():.3f})")
    if np.any(np.diff(vc[band]) <= 0):
        raise RuntimeError(f"vctrl is not monotonic in iin over {VC_LO} to {VC_HI} V")
    forced = (vc >= vlo) & (vc <= vhi)
    if forced.sum() < 10:
        raise RuntimeError("too few sweep points over the forced span")
    vset = float(np.interp(vmid, vc[band], vin[band]))
    return (float(vc[0]), float(vc[-1]), float(g[band].min()), float(g[band].max()),
            float(g[forced].min()), vset)


def ac(work, header, netlist, code, vset, tag="ac", do_ac=True):
    deck = work / f"{tag}.sp"
    data = work / f"{tag}.dat"
    sweep = (f"ac dec {AC_POINTS_PER_DECADE} 1e5 1e9\n"
             "let hr = real(v(vctrl))\nlet hi = imag(v(vctrl))\n"
             f"wrdata {data.name} hr hi\n") if do_ac else ""
    deck.write_text(head(header, netlist, "small-signal transfer", code) + LPF_QUIET + f"""Rbig iin nset {RBIG:.3e}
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


def mid_point(work, header, netlist, code, vtie, vmid):
    """Source voltage behind Rbig that puts v(iin) at vtie (the tied iin voltage that gave
    vctrl = vmid): the current leaking out of iin drops a voltage on Rbig, so the source is
    corrected from the operating point, at most four times."""
    vset = vtie
    for i in range(4):
        vop, viin, _ = ac(work, header, netlist, code, vset, tag=f"op{i}", do_ac=False)
        if abs(vop - vmid) < 1e-3:
            return vset
        vset += vtie - viin
    return vset


def forcing(work, header, netlist, vdd, code):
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
    deck.write_text(head(header, netlist, "forcing", code) + LPF_FORCED + f"""Rbig iin vss {RBIG:.3e}
""" + "\n".join(src) + f"""
.control
set num_threads=1
set wr_singlescale
tran 10p {tstop:.10e} 0 10p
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


def measure(work, header, netlist, vdd, code):
    """Every figure of the filter with the trim bits at `code` (steps 1 to 4 above)."""
    levels, tset, drift = forcing(work, header, netlist, vdd, code)
    vmid = levels["fmid"]
    vmin, vmax, gmin, gmax, gforced, vset = reach(work, header, netlist, vdd, code, vmid,
                                                  levels["flo"], levels["fhi"])
    vset = mid_point(work, header, netlist, code, vset, vmid)
    vop, leak, f, h = ac(work, header, netlist, code, vset)
    if abs(vop - vmid) > 5e-3:
        raise RuntimeError(f"ac operating point vctrl = {vop:.4f} V, not within 5 mV of {vmid:.4f}")
    # raises FitError (the bench fails) when no model holds, the three are not separated or the
    # weightings disagree
    fit = poles.dominant_poles(f, h)
    err, e0, ep = fit.errors["relative"]
    p0, pa, _ = poles.split_poles(fit.poles)
    # the plain three-pole fit on the same data, for comparison only
    p3, _, resid3 = poles.fit_three_poles(f, h)
    out = dict(pole_error_pct=err, pair_error_pct=ep, integrator_error_pct=e0,
               fit_zeros=fit.chosen.nzeros, fit_poles=fit.chosen.npoles,
               fit_residual=fit.chosen.resid, pole_error_abs_pct=fit.errors["absolute"][0],
               weighting_spread_pct=fit.spread_pct,
               plain3_pole_error_pct=poles.pole_error_pct(p3)[0], plain3_fit_residual=resid3,
               vctrl_min_v=vmin, vctrl_max_v=vmax, follower_gain_min=gmin, follower_gain_max=gmax,
               follower_gain_forced_min=gforced, mid_vctrl_v=vop, iin_leak_pa=leak * 1e12,
               force_hi_v=levels["fhi"], force_lo_v=levels["flo"], force_mid_v=levels["fmid"],
               force_settle_ns=tset * 1e9, release_drift_mv=drift * 1e3)
    if not np.all(np.isfinite(list(out.values()))):
        raise RuntimeError("a figure is not finite")
    return out, p0, pa, fit


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        spice.check_cells(Path(netlist), ["lpf", "bias", "rc_cal"])
        code = rccal.run_calibration(work / "rccal", header, netlist, vdd)
        steps = code.steps
        out, p0, pa, fit = measure(work, header, netlist, vdd, code)
        # rc_cal with en = 0: held reference (static current) and running reference
        off_static = rccal.supply_current(work / "rccal", header, netlist, vdd, 0, 0, code)
        off_run = rccal.supply_current(work / "rccal", header, netlist, vdd, 0, "run", code)
    except (RuntimeError, ValueError, OSError, poles.FitError) as e:
        print(f"filter: FAILED: {e}", file=sys.stderr)
        return 1
    for s in steps:
        print(f"filter: calibration step {s['step']}: code {s['code']:2d} -> q = {s['q']} "
              f"(replica {s['vcap_v']:.4f} V, threshold {s['vth_v']:.4f} V at the deciding edge)"
              f"{', kept' if s['keep'] else ''}")
    _, ta, _ = poles.target_poles()
    print(f"filter: fitted poles (rad/s): p0 {p0.real:.4e}, pair {pa.real:.5e} +- j{abs(pa.imag):.5e}"
          f" (target {ta.real:.5e} +- j{ta.imag:.5e}); fit band "
          f"{poles.FIT_FMIN:.0e} to {poles.FIT_FMAX:.0e} Hz")
    k = fit.chosen.k_dominant.real
    print(f"filter: gain k/wc^3 {k / poles.WC ** 3:.5e} ohm (target {4.2144 / 2e-5:.5e})")
    print("filter: models tried (zeros/poles: rms relative residual): "
          + ", ".join(f"{nz}/{npo}: {r:.3e}" for nz, npo, r in fit.tried)
          + f"; kept the first at most {poles.MAX_RESIDUAL:.0e}")
    for wname, fw in fit.fits.items():
        print(f"filter: {wname} weighting: other poles (rad/s) "
              + (", ".join(f"{p.real:.4e}{p.imag:+.4e}j" for p in fw.poles[3:]) or "none")
              + "; zeros " + (", ".join(f"{z.real:.4e}{z.imag:+.4e}j" for z in fw.zeros) or "none")
              + f"; residual {fw.resid:.3e}; pole error {fit.errors[wname][0]:.4f} %")
    print(f"rtrim_code = {code}")
    fmt = dict(pole_error_pct=".4f", pair_error_pct=".4f", integrator_error_pct=".5f",
               fit_zeros="d", fit_poles="d", fit_residual=".3e", pole_error_abs_pct=".4f",
               weighting_spread_pct=".5f", plain3_pole_error_pct=".4f", plain3_fit_residual=".5f",
               iin_leak_pa=".2f", force_settle_ns=".2f", release_drift_mv=".3f")
    for name, val in out.items():
        print(f"{name} = {val:{fmt.get(name, '.4f')}}")
    print(f"rc_cal_off_static_na = {off_static * 1e9:.2f}")
    print(f"rc_cal_off_running_ua = {off_run * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
