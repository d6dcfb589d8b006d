#!/usr/bin/env python3
"""rotrak oscillator bench (signoff bench `osc`): the free-running ring at all 32 band codes.

Run from the project's root by `signoff sim signoff/rotrak.toml osc --corner tt`.  signoff sets
SIGNOFF_HEADER (models, .temp, .param vdd rscale cscale cwire), SIGNOFF_NETLIST (the cells inj_mux
starved_inv cap_bank lpf bias divider sel_gate pfd outbuf), SIGNOFF_DIR (work folder), SIGNOFF_VDD
and SPICE_USERINIT_DIR (its .spiceinit loads the BSIM-CMG osdi).  The deck includes
circuits/ring.sp itself.

1. Control range: DC operating point of `lpf` (fmid = flo = fhi = 0) with vbn from `bias` (en = vdd),
   iin tied to vss (low end) and to vdd (high end).  The bench stops with an error when the netlist
   holds no lpf or bias devices.
2. For each code 0..31 the ring free-runs (sel = 0, ref = 0) at five control voltages: the low end,
   halfway to the middle, the middle (0.40 V, where the filter forces it for the band search), halfway
   to the top, and the high end: transient, trap, max step 1 ps, vdd ramped from 0 in 20 ps (no .ic,
   no kick: the ramp starts the ring), frequency from the mean period between the rising
   mid-supply crossings of `out` after a start-up time.
3. Prints band_low_ghz, band_high_ghz, band_overlap_pct (specification, rows band_low, band_high,
   band_overlap: the band edges are the frequencies at the two ends of the range) and writes the
   band table, with Kd and S at the middle (the parabola through the three middle points), to
   $SIGNOFF_DIR/bands.log and to stdout, and the 32 tuning curves to $SIGNOFF_DIR/tuning_CORNER.png.

Loads: the ring carries the blocks that load it in rotrak_core, as the core wires them: the
divider (clock = out, running, N = 16), the select gate (clock = fb, out = out; inj_en = 0 so its
output is idle), the PFD (fb input, sel = 0) and the output buffer driving 20 fF; out and fb carry
their wire loads {cwire}, as local nets of the core do.  A first cut of this bench put fixed
stand-in capacitors (1.0 fF on out, 0.5 fF on fb) there instead; the ring then ran 18 % slower at
code 0 than in the core (docs/failures/osc-stand-in-loads.md).

Options: --range VLO VHI skips step 1 and uses that control range (design work only; sign-off
always measures the range).
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from lib import bands  # noqa: E402
from lib import spice  # noqa: E402

RING = ROOT / "circuits" / "ring.sp"
NCODES = 32
MAX_PROCS = 4           # at most four ngspice processes (one thread each) at a time
TSTEP_MAX = "1p"        # transient max step (ASAP7 needs <= 2 ps)
T_START = 0.6e-9        # start-up time left out of the frequency
N_PERIODS = 8           # periods measured after start-up (at least)


def env(name):
    val = os.environ.get(name)
    if not val:
        sys.exit(f"osc: {name} is not set (run through signoff sim)")
    return val



def control_range(work: Path, header: str, netlist: str):
    """Low and high end of vctrl that the filter reaches: lpf DC point, iin at vss and at vdd."""
    spice.check_cells(Path(netlist), ["lpf", "bias"])
    ends = []
    for tag, node in (("low", "0"), ("high", "vdd")):
        deck = work / f"range_{tag}.sp"
        deck.write_text(f"""* osc bench: control range, iin tied to {'vss' if node == '0' else 'vdd'}
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Xbias vdd vss vdd vbn vbp bias
Xlpf vdd vss vbn iin vctrl vss vss vss lpf
Vin iin {node} 0
.control
set num_threads=1
op
print v(vctrl)
quit
.endc
.end
""")
        out = spice.run(str(deck), str(work / f"range_{tag}.log"))
        m = re.search(r"^v\(vctrl\)\s*=\s*([-+0-9.eE]+)", out, re.M)
        if not m:
            raise RuntimeError(f"no v(vctrl) in the {tag}-end operating point")
        ends.append(float(m.group(1)))
    return ends[0], ends[1]


def t_stop_for(f_guess):
    """Stop time for N_PERIODS + 3 periods after start-up, rounded as the deck writes it."""
    return float(f"{T_START + (N_PERIODS + 3) / f_guess:.6e}")


def f_guess_for(code, i):
    """First guess of the frequency (sets the stop time): slower for higher codes and lower control.
    A guess that is too high only costs a rerun (measure), never a wrong figure."""
    return 3.2e9 * (0.70, 0.85, 0.95, 1.0, 1.05)[i] * (1 - 0.35 * code / (NCODES - 1))


def osc_deck(work, header, netlist, code, vc, tag, tstop):
    bits = " ".join(f"Vb{i} b{i} 0 {{{(code >> i) & 1}*vdd}}\n" for i in range(5))
    data = work / f"{tag}.dat"
    text = f"""* osc bench: code {code}, vctrl {vc:.4f} V
.include {header}
.include {netlist}
.include {RING}
Vdd vdd 0 PWL(0 0 20p {{vdd}})
Vss vss 0 0
Vc vctrl 0 {vc:.6f}
Vref ref 0 0
Vsel sel 0 0
{bits}Xring vdd vss vctrl ref sel b0 b1 b2 b3 b4 out fb y ring
* the ring's loads in rotrak_core: divider and select gate (running, inj_en = 0), PFD (sel = 0),
* output buffer driving 20 fF
Xdiv vdd vss out vss vdd div last divider
Xsel vdd vss last y ref vss selx out sel_gate
Xpfd vdd vss ref fb vss up upb dn dnb pfd
Xbuf vdd vss out clk_out outbuf
Cload clk_out 0 20f
* out and fb are local nets of the core: their wire loads
Cw_out out 0 {{cwire}}
Cw_fb fb 0 {{cwire}}
.options method=trap
.control
set num_threads=1
tran 0.5p {tstop:.6e} 0 {TSTEP_MAX}
wrdata {data} v(out)
quit
.endc
.end
"""
    deck = work / f"{tag}.sp"
    deck.write_text(text)
    return deck, data


def measure(work, header, netlist, vdd, code, vc, tag, f_guess=4e9):
    """Frequency of the free-running ring; reruns once, longer, when too few periods are seen."""
    for attempt in range(2):
        tstop = t_stop_for(f_guess)
        deck, data = osc_deck(work, header, netlist, code, vc, tag, tstop)
        spice.run(str(deck), str(work / f"{tag}.log"))
        arr = np.loadtxt(data)
        t, v = arr[:, 0], arr[:, 1]
        if t[-1] < tstop * (1 - 1e-6):
            raise RuntimeError(f"{tag}: transient stopped at {t[-1]:.4e} s, short of {tstop:.4e} s")
        try:
            f = bands.frequency(t, v, vdd / 2, T_START, n_min=N_PERIODS)
            data.unlink()
            return f
        except ValueError:
            n = len(bands.crossings(t, v, vdd / 2))
            if n < 3:
                raise RuntimeError(f"{tag}: the ring did not oscillate ({n} crossings)")
            f_guess = max(0.8 * (n - 1) / t[-1], 1e8)
    raise RuntimeError(f"{tag}: fewer than {N_PERIODS} periods after start-up")


def band_table(work, header, netlist, vdd, vlo, vhi, vmid, f_guess=None):
    vs = (vlo, 0.5 * (vlo + vmid), vmid, 0.5 * (vmid + vhi), vhi)
    jobs = [(c, i) for c in range(NCODES) for i in range(len(vs))]
    guess = f_guess or f_guess_for

    def one(job):
        c, i = job
        return job, measure(work, header, netlist, vdd, c, vs[i], f"osc_c{c:02d}_v{i}", guess(c, i))

    res = {}
    with ThreadPoolExecutor(max_workers=MAX_PROCS) as ex:
        for job, f in ex.map(one, jobs):
            res[job] = f
    rows = []
    for c in range(NCODES):
        f = [res[(c, i)] for i in range(len(vs))]
        kd, s, _ = bands.kd_and_s(vs[1:4], f[1:4])
        rows.append(dict(code=c, f=f, f_low=f[0], f_mid=f[2], f_high=f[-1], kd=kd, s=s))
    return rows, vs


def report(rows, vlo, vhi, vmid, corner, logfile):
    table = {r["code"]: (r["f_low"] / 1e9, r["f_high"] / 1e9) for r in rows}
    lo = bands.band_low(table)
    hi = bands.band_high(table)
    ov, pairs = bands.band_overlap_pct(table)
    lines = [f"osc band table, corner {corner}, vctrl low {vlo:.4f} V, mid {vmid:.4f} V, "
             f"high {vhi:.4f} V",
             "code  f_low_GHz  f_mid_GHz  f_high_GHz  Kd_ps_per_V  S_per_V"]
    for r in rows:
        lines.append(f"{r['code']:4d}  {r['f_low']/1e9:9.4f}  {r['f_mid']/1e9:9.4f}  "
                     f"{r['f_high']/1e9:10.4f}  {r['kd']*1e12:11.2f}  {r['s']:7.3f}")
    fmid = {r["code"]: r["f_mid"] / 1e9 for r in rows}
    for target in (4.0, 6.0):
        c, d = bands.nearest_band(fmid, target)
        steps = [s for a, b, s in bands.band_steps(fmid) if a <= target * 1.1 and b >= target / 1.1]
        r = rows[c]
        lines.append(f"nearest band to {target:.1f} GHz at mid control: code {c}, error "
                     f"{100*d:+.2f} %, Kd {r['kd']*1e12:.2f} ps/V, S {r['s']:.3f} /V, "
                     f"largest band step within 10 % of it {100*max(steps, default=0):.2f} %")
    worst = min(pairs, key=lambda p: p[2])
    lines.append(f"least overlap between codes {worst[0]} and {worst[1]}: {worst[2]:.2f} %")
    text = "\n".join(lines)
    assert " = " not in text
    Path(logfile).write_text(text + "\n")
    print(text)
    return lo, hi, ov


def plot(rows, vs, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=80)
    for r in rows:
        ax.plot(vs, np.array(r["f"]) / 1e9, ".-", lw=0.8, ms=2.5,
                color=plt.cm.viridis(r["code"] / (NCODES - 1)))
    ax.axhspan(bands.BAND_LO_GHZ, bands.BAND_HI_GHZ, color="0.9", zorder=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title("ring tuning curves, codes 0 (top) to 31", fontsize=9)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--range", nargs=2, type=float, metavar=("VLO", "VHI"),
                    help="use this control range instead of measuring it (design work only)")
    a = ap.parse_args(argv)
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    work.mkdir(parents=True, exist_ok=True)
    spice.check_cells(Path(netlist), ["inj_mux", "starved_inv", "cap_bank", "divider", "sel_gate", "pfd",
                                "outbuf"])
    try:
        if a.range:
            vlo, vhi = a.range
        else:
            vlo, vhi = control_range(work, header, netlist)
        if not (0 < vlo < vhi < vdd):
            raise RuntimeError(f"control range {vlo:.4f} to {vhi:.4f} V is not usable")
        vmid = 0.40 if vlo < 0.40 < vhi else 0.5 * (vlo + vhi)
        rows, vs = band_table(work, header, netlist, vdd, vlo, vhi, vmid)
        lo, hi, ov = report(rows, vlo, vhi, vmid, corner, work / "bands.log")
        plot(rows, vs, work / f"tuning_{corner}.png")
    except (RuntimeError, ValueError, OSError) as e:
        print(f"osc: FAILED: {e}", file=sys.stderr)
        return 1
    figures = {"band_low_ghz": f"{lo:.4f}", "band_high_ghz": f"{hi:.4f}",
               "band_overlap_pct": f"{ov:.3f}"}
    for key, val in figures.items():
        print(f"{key} = {val}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
