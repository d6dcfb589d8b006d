"""Block measurements of the rotrak transistor blocks at one corner, for the loop model.

Every function builds its own deck on $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the corner's models and
leaf cells), runs ngspice (one thread) and returns the model's parameters with the measured
figures; none reads another bench's results. Used by benches/model.py and by step_response()
(benches/lib/model_loop.py) for the closed-loop bench.

* filter_meas: the lpf (its trim ports tied to the trim code; an lpf without them fails) and the
  bias: the control range (DC sweep of the tied iin voltage from vss to vdd: vctrl at both ends, as
  the osc bench defines the range), the three forced levels (operating points with fmid, flo, fhi),
  and the small-signal transfer from the current into iin to vctrl at mid control (iin through
  1 GOhm from the tied voltage that gives the forced mid level; AC 100 kHz to 1 GHz), fitted as
  the filter bench fits it (benches/lib/poles.py, dominant_poles: the first rational model of
  rising order that holds over 100 kHz to 100 MHz; its three dominant poles and their gain). The
  model filter (model/lpf.va) is the ideal RC network whose transfer is those three poles, with
  the integrator's pole at 0 (the fitted one is the 1 GOhm tie's).
* pump_meas: the cpump with the bias, its output held at the forced mid level by a voltage source:
  operating points at every code 1..63 with up on, then with dn on (one ngspice run a side; each
  point marked by a source set to its code and printed with the current, so that a failed point,
  whose print would repeat the last plot's values, fails the measurement: marked_values); the six
  bit weights and an offset of each side fitted by least squares (model/cpump.va is that binary
  DAC).
* ring_meas: the ring with the blocks that load it in the core (divider, select gate, PFD, lock
  sense, output buffer into 20 fF; a netlist without one of them fails; wire loads on out and fb),
  with an ideal control voltage, free-running (sel = 0), through segments of (control voltage,
  band): bands 0, 1, 2, 4, 8, 16 and 31 at the three forced levels give the base period, the five
  bits' increments and the bank's sublinearity at each level (model/osc.va: T = T0 + D - g D^2
  with D the sum of the bits' increments at each level, and log(1/T) the parabola through the
  band's three levels); band 21 halfway between the low and mid levels and band 13 halfway
  between the mid and high levels are the check points of that interpolation (their error is
  printed). Then the bands around the logic's pick in each mode (the pick on the fit and the band
  either side, fix_bands) are measured at the three levels on their own, and osc.va carries
  their measured periods (its slots): the bit fit is 1 to 4 % off at some bands, enough to move
  the pick by a band against the search's threshold and the lock along the curve. One
  transient through all the segments; when it falls into the kit's step trap, the
  segments it completed keep their measure and the rest runs again at half the step, led in by
  the segment before them (_ring_freqs). Each segment lasts SEG_PERIODS of its expected period
  (a pilot transient of band 0 at the three levels, and T0 (1 + BAND_SLOPE band) from it: at
  least the period at every band); the first SETTLE_PERIODS periods after the switch are left
  out and the frequency is the mean over the whole periods after them (at least MEAS_PERIODS,
  else the measurement fails).
  ring_band_meas: the same at one band only (the preset runs of the closed-loop bench).
"""
from __future__ import annotations

import math
import os
import re

import numpy as np

from . import bitdrive, spice
from . import poles as poles_mod

SETTLE_PERIODS = 2         # periods left out after a segment's switch (the 2nd was within
                           # 0.75 %, the 3rd within 0.13 % of the settled period:
                           # docs/failures/model-ring-segments-pump-code.md)
MEAS_PERIODS = 3           # whole periods measured at least
SEG_PERIODS = 6.5          # a segment's length in expected periods
EXTRA_LONG = 1.5           # the extra segments (the ends of the control range) this much longer
PILOT_NS = 1.2             # the pilot's band-0 segments (ns)
BAND_SLOPE = 0.12          # expected period T0 (1 + 0.12 band): at least the period of every band
RING_TMAX = 2e-12          # max step of the ring's transient (the step trap's limit)
FIT_BANDS = (0, 1, 2, 4, 8, 16, 31)
RBIG = 1e9
TMAX_MODEL = 2e-9          # osc.va's ceiling of the period (a floor of the frequency)
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


class MeasError(RuntimeError):
    """A block measurement that failed."""


def subckt_ports(netlist_text, name):
    """Port list of .subckt name in a netlist's text (with + continuation lines), or None."""
    lines = netlist_text.splitlines()
    for i, ln in enumerate(lines):
        m = re.match(r"\s*\.subckt\s+(\S+)(.*)$", ln, re.I)
        if m and m.group(1).lower() == name.lower():
            rest = m.group(2)
            j = i + 1
            while j < len(lines) and lines[j].lstrip().startswith("+"):
                rest += " " + lines[j].lstrip()[1:]
                j += 1
            return [p for p in rest.split() if "=" not in p]
    return None


def netlist_text(netlist):
    return open(netlist).read()


def _head(title, header, netlist, extra_includes=()):
    inc = "".join(f".include {p}\n" for p in extra_includes)
    return (f"* {title} (written by benches/lib/model_meas.py)\n.include {header}\n"
            f".include {netlist}\n{inc}")


def _bits(value, n, prefix, rdrv, level="{vdd}"):
    """A control bus through the logic's source resistance rdrv (benches/lib/bitdrive.py)."""
    return bitdrive.bus(value, n, prefix, rdrv, level) + "\n"


def _lpf_inst(ports, iin="iin", vctrl="vctrl", fmid="0", flo="0", fhi="0"):
    """An lpf instance line for its port list (trim ports r0..r4 to nodes r0..r4)."""
    conn = {"vdd": "vdd", "vss": "0", "vbn": "vbn", "iin": iin, "vctrl": vctrl, "fmid": fmid,
            "flo": flo, "fhi": fhi}
    nodes = [conn.get(p.lower(), p.lower()) for p in ports]
    return "Xlpf " + " ".join(nodes) + " lpf\n"


def _read_cols(path, ncols):
    return spice.read_cols(path, ncols, MeasError)


def _fresh(*paths):
    """Remove what a deck is about to write (its data files and log), so that a run that fails
    to write one can't leave an older file to be read."""
    for p in paths:
        if os.path.exists(p):
            os.remove(p)


def _lpf_setup(work, header, netlist, trim):
    """The lpf's ports, its deck base at trim code `trim` (supply, bias, 5 fF on vctrl, the trim
    bits behind the bit driver's resistance) and the trim bits' lines; MeasError when the
    netlist has no lpf with trim ports or no bias."""
    os.makedirs(work, exist_ok=True)
    text = netlist_text(netlist)
    ports = subckt_ports(text, "lpf")
    if ports is None or subckt_ports(text, "bias") is None:
        raise MeasError("the netlist holds no lpf or no bias")
    if not all(p in [q.lower() for q in ports] for p in ("r0", "r1", "r2", "r3", "r4")):
        raise MeasError("the netlist's lpf has no trim ports r0..r4: the trim code can't be "
                        "applied")
    rdrv = bitdrive.resistance(work, header)
    trimsrc = _bits(trim, 5, "r", rdrv)
    base = (f"Vdd vdd 0 {{vdd}}\nXbias vdd 0 vdd vbn vbp bias\nCload vctrl 0 5f\n{trimsrc}")
    return ports, base, trimsrc, rdrv


def _lpf_reach(work, header, netlist, base, ports, vdd):
    """The reach: DC sweep of the tied iin voltage from 0 to vdd; (vin, vctrl) arrays."""
    deck = os.path.join(work, "lpf_reach.sp")
    dat = os.path.join(work, "lpf_reach.dat")
    with open(deck, "w") as f:
        f.write(_head("lpf reach", header, netlist) + base + _lpf_inst(ports) +
                f"Vtie iin 0 0\n.control\nset num_threads=1\nset wr_singlescale\n"
                f"dc Vtie 0 {vdd:.6f} 0.0025\nwrdata {dat} v(vctrl)\nquit\n.endc\n.end\n")
    _fresh(dat)
    spice.run(deck)
    d = _read_cols(dat, 2)
    vin, vc = d[:, 0], d[:, 1]
    if abs(vin[-1] - vdd) > 3e-3 or len(vin) < 100:
        raise MeasError("lpf reach sweep incomplete")
    return vin, vc


def filter_meas(work, header, netlist, vdd, trim):
    """Control range, forced levels and fitted transfer of the lpf at trim code `trim`."""
    ports, base, trimsrc, rdrv = _lpf_setup(work, header, netlist, trim)
    # 1. reach: DC sweep of the tied iin voltage
    vin, vc = _lpf_reach(work, header, netlist, base, ports, vdd)
    vmin, vmax = float(vc[0]), float(vc[-1])
    # 2. forced levels
    levels = {}
    for name in ("fmid", "flo", "fhi"):
        deck = os.path.join(work, f"lpf_{name}.sp")
        kw = {name: "vdd"}
        with open(deck, "w") as f:
            f.write(_head(f"lpf forced by {name}", header, netlist) + base + _lpf_inst(ports, **kw)
                    + f"Rbig iin 0 {RBIG:.3e}\n.control\nset num_threads=1\nop\nprint v(vctrl)\n"
                    "quit\n.endc\n.end\n")
        out = spice.run(deck)
        m = re.search(r"^v\(vctrl\)\s*=\s*([-+0-9.eE]+)", out, re.M)
        if not m:
            raise MeasError(f"no operating point with {name}")
        levels[name] = float(m.group(1))
    vmid = levels["fmid"]
    band = (vc > vmid - 0.1) & (vc < vmid + 0.1)
    if band.sum() < 5 or np.any(np.diff(vc[band]) <= 0):
        raise MeasError("vctrl not monotonic in the tied iin voltage near mid control")
    vset = float(np.interp(vmid, vc[band], vin[band]))
    # 3. AC at mid control
    v_ac, fr, h, pl, k, fit = _lpf_ac(work, header, netlist, base, ports, vset, "lpf_ac")
    p0, pa, pb = poles_mod.split_poles(pl)
    lpf = rc_from_poles(k, pa, pb)
    # the trim's law, for a logic trim other than this code: the pair's magnitude at a code 4
    # away (both resistors scale together, |p| ~ 1 / R)
    c2 = trim + 4 if trim <= 27 else trim - 4
    base2 = base.replace(trimsrc, _bits(c2, 5, "r", rdrv))
    _, _, _, pl2, _, _ = _lpf_ac(work, header, netlist, base2, ports, vset, "lpf_ac2")
    ratio = abs(poles_mod.split_poles(pl)[1]) / abs(poles_mod.split_poles(pl2)[1])
    rstep = (ratio - 1) / (c2 - trim)
    lpf.update(code0=trim, rstep=rstep, vmid=vmid, vlo=levels["flo"], vhi=levels["fhi"])
    return {"vmin": vmin, "vmax": vmax, "levels": levels, "v_ac": v_ac, "poles": (p0, pa, pb),
            "k": k, "resid": fit.chosen.resid, "order": (fit.chosen.nzeros, fit.chosen.npoles),
            "lpf": lpf, "f": fr, "h": h}


def filter_ac_at(work, header, netlist, vdd, trim, vctrl):
    """The lpf's small-signal transfer from the current into iin to vctrl at trim code `trim`,
    with its tied input set so that vctrl sits at `vctrl` (the reach sweep of filter_meas, then
    its AC deck): dict v_ac (the AC run's operating point), f, h (complex V/A), poles (p0, pa,
    pb of the dominant-pole fit), k (their gain)."""
    ports, base, _, _ = _lpf_setup(work, header, netlist, trim)
    vin, vc = _lpf_reach(work, header, netlist, base, ports, vdd)
    near = (vc > vctrl - 0.05) & (vc < vctrl + 0.05)
    if near.sum() < 5 or np.any(np.diff(vc[near]) <= 0):
        raise MeasError(f"vctrl not monotonic in the tied iin voltage near {vctrl:.4f} V")
    vset = float(np.interp(vctrl, vc[near], vin[near]))
    # the AC deck ties iin through 1 GOhm, across which iin's DC leakage drops: the tie voltage
    # is moved by the control's error (the reach sweep's slope) until vctrl is within
    # AC_VCTRL_TOL of its aim, AC_VCTRL_STEPS runs at most
    gain = float(np.polyfit(vin[near], vc[near], 1)[0])
    for _ in range(AC_VCTRL_STEPS):
        v_ac, fr, h, pl, k, _ = _lpf_ac(work, header, netlist, base, ports, vset, "lpf_ac")
        if abs(v_ac - vctrl) <= AC_VCTRL_TOL:
            break
        vset += (vctrl - v_ac) / gain
    return {"v_ac": v_ac, "f": fr, "h": h, "poles": poles_mod.split_poles(pl), "k": k,
            "v_tie": vset}


AC_VCTRL_TOL = 1e-3       # filter_ac_at: vctrl within this of its aim (V)
AC_VCTRL_STEPS = 6        # ... after at most this many AC runs


def _lpf_ac(work, header, netlist, base, ports, vset, tag):
    deck = os.path.join(work, tag + ".sp")
    dat = os.path.join(work, tag + ".dat")
    with open(deck, "w") as f:
        f.write(_head("lpf small-signal transfer", header, netlist) + base + _lpf_inst(ports)
                + f"Rbig iin nset {RBIG:.3e}\nVset nset 0 {vset:.6f}\nIac 0 iin dc 0 ac 1\n"
                ".control\nset num_threads=1\nset wr_singlescale\nop\nprint v(vctrl)\n"
                "ac dec 40 1e5 1e9\nlet hr = real(v(vctrl))\nlet hi = imag(v(vctrl))\n"
                f"wrdata {dat} hr hi\nquit\n.endc\n.end\n")
    _fresh(dat)
    out = spice.run(deck)
    m = re.search(r"^v\(vctrl\)\s*=\s*([-+0-9.eE]+)", out, re.M)
    if not m:
        raise MeasError("no operating point in the AC run")
    v_ac = float(m.group(1))
    d = _read_cols(dat, 3)
    fr, h = d[:, 0], d[:, 1] + 1j * d[:, 2]
    if len(fr) < 160 or fr[-1] < 0.99e9:
        raise MeasError("lpf AC sweep incomplete")
    fit = dominant_fit(fr, h)
    return v_ac, fr, h, fit.poles, float(fit.chosen.k_dominant.real), fit


def dominant_fit(fr, h):
    """The filter bench's fit (benches/lib/poles.py, dominant_poles: the first rational model of
    rising order that holds over 100 kHz to 100 MHz, its three dominant poles and the gain that
    makes them alone match it at low frequency); a fit that can't be made raises MeasError."""
    try:
        return poles_mod.dominant_poles(fr, h)
    except poles_mod.FitError as e:
        raise MeasError(f"lpf: the dominant-pole fit failed: {e}") from e


def rc_from_poles(k, pa, pb, c2=50e-15):
    """Ideal C0, C1, C2, R1 = R2 of model/lpf.va for vctrl/i = k / (s (s - pa)(s - pb)).

    i/vctrl = (1/k) (s^3 + a2 s^2 + a1 s), a2 = -(pa + pb), a1 = pa pb; with R1 = R2 = R:
    C0 + C2 = a1 / k, 2 C0 C2 R + R C1 C2 = a2 / k, C0 R^2 C1 C2 = 1 / k, i.e.
    2 C0 C2 R^2 - (a2/k) R + 1/(k C0) = 0 (the larger root). C2 is lowered when the root is not
    real."""
    a2 = float(-(pa + pb).real)
    a1 = float((pa * pb).real)
    for _ in range(40):
        c0 = a1 / k - c2
        disc = (a2 / k) ** 2 - 8 * c2 / k
        if c0 > 0 and disc > 0:
            r = ((a2 / k) + np.sqrt(disc)) / (4 * c0 * c2)
            c1 = 1 / (k * c0 * r * r * c2)
            return {"c0": c0, "c1": c1, "c2": c2, "r1": r, "r2": r, "g0": 0.0}
        c2 *= 0.7
    raise MeasError("no RC network for the fitted filter")


def rc_transfer(lpf, s):
    """vctrl / i(iin) of the model filter's RC network at complex s (numpy array)."""
    c0, c1, c2, r1, r2, g0 = (lpf[x] for x in ("c0", "c1", "c2", "r1", "r2", "g0"))
    y = (g0 + s * (c0 + c2 + g0 * c2 * (r1 + r2))
         + s ** 2 * (c0 * c2 * (r1 + r2) + r2 * c1 * c2 + g0 * r1 * r2 * c1 * c2)
         + s ** 3 * c0 * r1 * r2 * c1 * c2)
    return 1 / y


def _run_ops(deck):
    """ngspice -b on a deck of operating points; returns its stdout (the printed values), kept
    apart from stderr, whose notes would otherwise break a printed line. A 'singular matrix'
    warning that ngspice's gmin stepping then resolves is accepted (every point must still
    print, checked by the caller); any other failure raises spice.SimError."""
    import subprocess
    folder = os.path.dirname(os.path.abspath(deck))
    base = os.path.splitext(deck)[0]
    _fresh(base + ".log", base + ".err")
    with open(base + ".log", "w") as out, open(base + ".err", "w") as err:
        proc = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, stdout=out,
                              stderr=err)
    text = open(base + ".log", errors="replace").read()
    both = text + open(base + ".err", errors="replace").read()
    if proc.returncode != 0:
        raise spice.SimError(f"ngspice exited {proc.returncode} on {deck}")
    for bad in ("Timestep too small", "simulation(s) aborted", "Error on line",
                "iteration limit", "no convergence", "unknown subckt", "could not find", "fatal"):
        if bad.lower() in both.lower():
            raise spice.SimError(f"ngspice reported '{bad}' on {deck}")
    if both.lower().count("singular matrix") > both.count("gmin stepping completed"):
        raise spice.SimError(f"unresolved singular matrix on {deck}")
    return text


def marked_values(text, vector, codes, what):
    """The values of `vector` printed after each operating point of a deck whose points are
    marked (before each `op` the marker source is set to the point's code, and `print v(mk)
    vector` follows it). A failed operating point leaves the last plot current, whose values a
    print would show again: its marker then repeats the previous code. Returns the values in the
    order of codes; raises MeasError unless the printed markers are exactly codes, in order, each
    followed by one value."""
    rx = re.compile(r"^(v\(mk\)|" + re.escape(vector.lower()) + r")\s*=\s*([-+0-9.eE]+)\s*$")
    pairs, mark = [], None
    for ln in text.splitlines():
        m = rx.match(ln.strip().lower())
        if not m:
            continue
        if m.group(1) == "v(mk)":
            if mark is not None:
                raise MeasError(f"{what}: marker {mark} has no {vector}")
            mark = float(m.group(2))
        else:
            if mark is None:
                raise MeasError(f"{what}: a {vector} without a marker")
            pairs.append((mark, float(m.group(2))))
            mark = None
    if mark is not None:
        raise MeasError(f"{what}: marker {mark} has no {vector}")
    got = [round(k) for k, _ in pairs]
    if got != list(codes) or any(abs(k - round(k)) > 1e-6 for k, _ in pairs):
        bad = next((c for c, g in zip(codes, got) if c != g), None)
        raise MeasError(f"{what}: {len(pairs)} marked points of {len(codes)}; markers not those "
                        f"of the codes in order (first wrong at code {bad}): a stale or missing "
                        "operating point")
    return [v for _, v in pairs]


def pump_currents(work, header, netlist, vdd, vout, codes, tag="cp"):
    """{"up": [A], "dn": [A]}: the cpump's up and down current (both positive) at each of `codes`
    with its output held at vout, one ngspice run a side, each point an operating point marked
    by a source set to its code (marked_values: a failed point fails)."""
    os.makedirs(work, exist_ok=True)
    text = netlist_text(netlist)
    if subckt_ports(text, "cpump") is None:
        raise MeasError("the netlist holds no cpump")
    codes = list(codes)
    res = {}
    for side in ("up", "dn"):
        deck = os.path.join(work, f"{tag}_{side}.sp")
        up, dn = ("vdd", "0") if side == "up" else ("0", "vdd")
        upb, dnb = ("0", "vdd") if side == "up" else ("vdd", "0")
        cmds = []
        for code in codes:
            for i in range(6):
                cmds.append(f"alter Vc{i} dc = {vdd if (code >> i) & 1 else 0:.6f}")
            cmds.append(f"alter Vmk dc = {code}")
            cmds.append("op")
            cmds.append("print v(mk) i(vout)")
        with open(deck, "w") as f:
            f.write(_head(f"cpump {side} current per code", header, netlist)
                    + "Vdd vdd 0 {vdd}\nXbias vdd 0 vdd vbn vbp bias\n"
                    + "".join(bitdrive.source(f"c{i}", "0", bitdrive.resistance(work, header))
                              + "\n" for i in range(6))
                    + f"Vup up 0 {up}\nVupb upb 0 {upb}\nVdn dn 0 {dn}\nVdnb dnb 0 {dnb}\n"
                    + "Xcp vdd 0 vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 out cpump\n"
                    + f"Vout out 0 {vout:.6f}\n"
                    + "* the point's marker: set to the code before each op, printed with it\n"
                    + "Vmk mk 0 0\nRmk mk 0 1k\n.control\nset num_threads=1\n"
                    + "\n".join(cmds) + "\nquit\n.endc\n.end\n")
        out = _run_ops(deck)
        vals = marked_values(out, "i(vout)", codes, f"cpump {side}")
        # i(vout) is the current into the source's + node from out: UP sources into out, so the
        # source takes it in (positive); DN sinks from out, the source delivers it (negative)
        res[side] = np.array(vals) if side == "up" else -np.array(vals)
    return res


def pump_meas(work, header, netlist, vdd, vout):
    """Up and down current of the cpump at every code 1..63 (output held at vout); fitted DAC."""
    codes = list(range(1, 64))
    meas = pump_currents(work, header, netlist, vdd, vout, codes)
    res = {}
    for side in ("up", "dn"):
        cur = meas[side]
        cv = np.array(codes)
        a = np.column_stack([np.ones(63)] + [((cv >> i) & 1).astype(float) for i in range(6)])
        # relative weights, so that the low codes (the loop's) are fitted as well as the high ones
        w, *_ = np.linalg.lstsq(a / cur[:, None], np.ones(63), rcond=None)
        fit = a @ w
        res[side] = {"i": cur, "w": w, "err_pct": float(100 * np.max(np.abs(fit - cur) / cur))}
    return {"up": list(res["up"]["w"]), "dn": list(res["dn"]["w"]),
            "i_up": res["up"]["i"], "i_dn": res["dn"]["i"],
            "fit_err_pct": max(res["up"]["err_pct"], res["dn"]["err_pct"])}


def pump_current(cp, code):
    """Mean of the model's up and down current at a code (A)."""
    bits = np.array([1.0] + [(code >> i) & 1 for i in range(6)])
    return 0.5 * (np.dot(cp["up"], bits) + np.dot(cp["dn"], bits))


def ring_segments(levels, extra=()):
    """The (vctrl, band) segments of the ring's transient: FIT_BANDS at each of the three levels,
    then the check points, then `extra` (e.g. the band edges)."""
    vlo, vmid, vhi = levels
    seg = [(v, b) for v in (vlo, vmid, vhi) for b in FIT_BANDS]
    seg += [(0.5 * (vlo + vmid), 21), (0.5 * (vmid + vhi), 13)]
    seg += list(extra)
    return seg


def _ring_run(work, name, header, netlist, vdd, text, seg, dur, title, tmax=RING_TMAX,
              retry=RING_TMAX / 2):
    """One free-running transient of the ring through the (vctrl, band) segments `seg`, each
    lasting dur[k] (s), at the max step tmax (a trap made again at `retry`,
    spice.run_trap_retry; None: the trap raises, leaving the partial raw file); returns (rising
    edge times of out at vdd/2, segment boundaries)."""
    tb = np.concatenate(([0.0], np.cumsum(dur)))
    edge = 20e-12
    vpts, bpts = [f"0 {seg[0][0]:.6f}"], [[f"0 {vdd if (seg[0][1] >> i) & 1 else 0:.6f}"]
                                          for i in range(5)]
    for k in range(1, len(seg)):
        t = tb[k]
        vpts.append(f"{t:.6e} {seg[k - 1][0]:.6f} {t + edge:.6e} {seg[k][0]:.6f}")
        for i in range(5):
            a = vdd if (seg[k - 1][1] >> i) & 1 else 0
            b = vdd if (seg[k][1] >> i) & 1 else 0
            bpts[i].append(f"{t:.6e} {a:.6f} {t + edge:.6e} {b:.6f}")
    tstop = float(tb[-1])
    ls = "Xls vdd 0 ref fb 0 up dn ld_up ld_dn ld_cmp lock_sense\n"
    deck = os.path.join(work, name + ".sp")
    raw = os.path.join(work, name + ".raw")
    rdrv = bitdrive.resistance(work, header)

    def write(tmax):
        _fresh(raw)
        with open(deck, "w") as f:
            f.write(_head(title, header, netlist, [os.path.join(ROOT, "circuits", "ring.sp")])
                    + "Vdd vdd 0 PWL(0 0 20p {vdd})\n"
                    + f"Vc vctrl 0 PWL({' '.join(vpts)})\n"
                    + "".join(bitdrive.source(f"b{i}", f"PWL({' '.join(bpts[i])})", rdrv) + "\n"
                              for i in range(5))
                    + "* ref: refbuf's outputs, static and low in a free run (buffer left out)\n"
                    + "Vref ref 0 0\nVsel sel 0 0\n"
                    + "Xring vdd 0 vctrl ref sel b0 b1 b2 b3 b4 out fb y ring\n"
                    + "Xdiv vdd 0 out 0 vdd div last divider\n"
                    + "Xsel vdd 0 last y ref 0 selx out fb selmx sel_gate\n"
                    + "Xpfd vdd 0 ref fb 0 up upb dn dnb pfd\n" + ls
                    + "Xbuf vdd 0 out clk_out outbuf\nCload clk_out 0 20f\n"
                    + "Cw_out out 0 {cwire}\nCw_fb fb 0 {cwire}\n"
                    + ".option method=trap\n.control\nset num_threads=1\nset filetype=binary\n"
                    + f"save v(out)\ntran 1p {tstop:.10e} 0 {tmax:.3e}\nwrite {name}.raw\n"
                    + ".endc\n.end\n")
        return deck

    spice.run_trap_retry(write, tmax, retry, log=print)
    data = spice.read_raw(raw)
    os.remove(raw)
    t = data["time"]
    spice.check_reached(t, tstop, f"ring free runs ({name})")
    return _rising(t, data["v(out)"], vdd / 2), tb


def _seg_freqs(tc, tb, seg):
    """Free-running frequency of each segment: the mean over its whole periods after the first
    SETTLE_PERIODS (edges e_SETTLE_PERIODS to the segment's last); at least MEAS_PERIODS."""
    freqs = []
    for k in range(len(seg)):
        e = tc[(tc > tb[k]) & (tc <= tb[k + 1])][SETTLE_PERIODS:]
        if len(e) < MEAS_PERIODS + 1:
            raise MeasError(f"ring segment {seg[k]}: {max(len(e) - 1, 0)} periods after the "
                            f"first {SETTLE_PERIODS}, fewer than {MEAS_PERIODS}")
        freqs.append((len(e) - 1) / (e[-1] - e[0]))
    return np.array(freqs)


def expected_period(t0, levels, band, v):
    """A period at least the ring's at (band, v), for the segment's length: T0(v) (1 + BAND_SLOPE
    band), T0 the pilot's band-0 periods at the three levels, log T0 linear between them and
    continued below the low level on the low-to-mid slope; above the high level T0 of the high
    level (the ring is faster there)."""
    lv = np.asarray(levels, float)
    lt = np.log(np.asarray(t0, float))
    if v <= lv[0]:
        slope = (lt[1] - lt[0]) / (lv[1] - lv[0])
        lgt = lt[0] + slope * (v - lv[0])
    else:
        lgt = float(np.interp(v, lv, lt))
    return float(np.exp(lgt)) * (1 + BAND_SLOPE * band)


def ring_meas(work, header, netlist, vdd, levels, extra=(), seg=None, log=print):
    """Free-running frequency at each (vctrl, band) segment; returns (segments, freqs).

    A pilot transient (band 0 at the three levels, PILOT_NS each) gives the expected periods;
    then one transient through the segments (ring_segments(levels, extra), or `seg`), each
    SEG_PERIODS expected periods long (EXTRA_LONG times that for the `extra` ones, at the ends
    of the control range). Each transient goes through _ring_freqs (the step trap's
    continuation)."""
    os.makedirs(work, exist_ok=True)
    text = netlist_text(netlist)
    for c in ("inj_mux", "starved_inv", "cap_bank", "divider", "sel_gate", "pfd", "outbuf",
              "lock_sense"):
        if subckt_ports(text, c) is None:
            raise MeasError(f"the netlist holds no {c}")
    pseg = [(v, 0) for v in levels]
    t0 = 1 / _ring_freqs(work, "ring_pilot", header, netlist, vdd, text, pseg,
                         [PILOT_NS * 1e-9] * len(pseg), "ring pilot: band 0 at the three levels",
                         log=log)
    if seg is None:
        seg = ring_segments(levels, extra)
    else:
        seg, extra = list(seg), ()
    nx = len(seg) - len(extra)
    dur = [SEG_PERIODS * (EXTRA_LONG if k >= nx else 1) * expected_period(t0, levels, b, v)
           for k, (v, b) in enumerate(seg)]
    return seg, _ring_freqs(work, "ring", header, netlist, vdd, text, seg, dur,
                            "ring free runs, control and band stepped", log=log)


def _ring_freqs(work, name, header, netlist, vdd, text, seg, dur, title, log=print):
    """The frequencies of the segments of one ring transient (_ring_run, _seg_freqs). When the
    transient falls into the kit's step trap at RING_TMAX, the segments that it completed keep
    their measure from its partial data, and the rest runs as a continuation at RING_TMAX / 2
    (NAME_cont), led in by the segment before the first incomplete one for that segment's whole
    length (not measured), so that each segment starts from the switch it has in the whole
    transient; the trapped log is kept as NAME_trap.log and the retry counted
    (spice.trap_retries). A trap in the continuation, or one with no partial data, fails."""
    try:
        tc, tb = _ring_run(work, name, header, netlist, vdd, text, seg, dur, title, retry=None)
        return _seg_freqs(tc, tb, seg)
    except spice.SimError:
        lp = os.path.join(work, name + ".log")
        if not spice.trapped(lp):
            raise
    raw = os.path.join(work, name + ".raw")
    if not os.path.exists(raw):
        raise MeasError(f"{name}: the step trap left no partial data")
    data = spice.read_raw(raw)
    os.remove(raw)
    t_last = float(data["time"][-1])
    tc = _rising(data["time"], data["v(out)"], vdd / 2)
    tb = np.concatenate(([0.0], np.cumsum(dur)))
    k0 = int(np.sum(tb[1:] <= t_last))           # segments the trapped run completed
    kept = os.path.join(work, name + "_trap.log")
    os.replace(lp, kept)
    spice.TRAP_RETRIES.append((os.path.join(work, name + ".sp"), RING_TMAX, RING_TMAX / 2))
    log(f"{name}: step trap at {t_last * 1e9:.4f} ns at a {RING_TMAX * 1e12:.2f} ps max step "
        f"(log kept as {os.path.basename(kept)}); {k0} of {len(seg)} segments completed, the "
        f"rest made again at {RING_TMAX / 2 * 1e12:.2f} ps")
    done = list(_seg_freqs(tc, tb[:k0 + 1], seg[:k0])) if k0 else []
    lead = [k0 - 1] if k0 else []
    tc2, tb2 = _ring_run(work, name + "_cont", header, netlist, vdd, text,
                         [seg[k] for k in lead] + list(seg[k0:]),
                         [dur[k] for k in lead] + list(dur[k0:]),
                         title + f" (continued from segment {k0} after the step trap)",
                         tmax=RING_TMAX / 2, retry=None)
    rest = list(_seg_freqs(tc2, tb2[len(lead):], seg[k0:]))
    return np.array(done + rest)


def _rising(t, v, level):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def ring_band_meas(work, header, netlist, vdd, levels, band, log=print):
    """The ring's free-running frequency at one band at the three levels (the pilot, then one
    transient of three segments, as ring_meas): returns (segments, freqs)."""
    return ring_meas(work, header, netlist, vdd, levels, seg=[(v, band) for v in levels],
                     log=log)


def band_osc(levels, band, freqs):
    """osc.va's parameters for runs at one band only (the preset runs): the band's period at the
    three levels as the base, no bit increments. Such a fit is the ring at `band` whatever
    bits the deck drives; its "band" key names the band it holds."""
    freqs = [float(f) for f in freqs]
    if len(freqs) != 3 or not all(f > 0 and math.isfinite(f) for f in freqs):
        raise MeasError(f"band {band}: three positive frequencies needed, got {freqs}")
    if not (levels[0] < levels[1] < levels[2]):
        raise MeasError(f"the forced levels {levels} are not rising")
    return {"v": [float(v) for v in levels], "base": [1 / f for f in freqs],
            "bits": [[0.0, 0.0, 0.0] for _ in range(5)], "g": [0.0, 0.0, 0.0], "band": int(band)}


def _quad(x, xs, ys):
    """osc.va's parabola through (xs, ys), continued linearly beyond the ends."""
    x1, x2, x3 = xs
    a, b, c = ys
    if x < x1:
        s1 = (a * (2 * x1 - x2 - x3) / ((x1 - x2) * (x1 - x3)) + b * (x1 - x3) / ((x2 - x1) * (x2 - x3))
              + c * (x1 - x2) / ((x3 - x1) * (x3 - x2)))
        return a + s1 * (x - x1)
    if x > x3:
        s3 = (a * (x3 - x2) / ((x1 - x2) * (x1 - x3)) + b * (x3 - x1) / ((x2 - x1) * (x2 - x3))
              + c * (2 * x3 - x1 - x2) / ((x3 - x1) * (x3 - x2)))
        return c + s3 * (x - x3)
    return (a * (x - x2) * (x - x3) / ((x1 - x2) * (x1 - x3))
            + b * (x - x1) * (x - x3) / ((x2 - x1) * (x2 - x3))
            + c * (x - x1) * (x - x2) / ((x3 - x1) * (x3 - x2)))


def osc_fit(levels, seg, freqs):
    """osc.va's parameters from the fit segments: base period (band 0) and bit increments
    (band 2^i minus band 0) at each level."""
    per = {s: 1 / f for s, f in zip(seg, freqs)}
    base, bits, g = [], [[] for _ in range(5)], []
    for v in levels:
        t0 = per[(v, 0)]
        m = [per[(v, 1 << i)] - t0 for i in range(5)]
        m31 = per[(v, 31)] - t0
        # d_i - g d_i^2 = m_i (each single bit) and D - g D^2 = m31, D = sum d_i: fixed point
        d, gg = list(m), 0.0
        for _ in range(60):
            big = sum(d)
            gg = (big - m31) / big ** 2
            if abs(gg) < 1e-30:
                d = list(m)
            else:
                d = [(1 - np.sqrt(1 - 4 * gg * mi)) / (2 * gg) for mi in m]
        base.append(t0)
        for i in range(5):
            bits[i].append(float(d[i]))
        g.append(float(gg))
    return {"v": list(levels), "base": base, "bits": bits, "g": g}


def osc_period(osc, band, v):
    """The period that osc.va's fit gives at a band and control voltage (s): the bit fit, times
    the band's own factors where it was measured on its own (osc["fix"])."""
    fix = dict(osc.get("fix", []))
    fl = []
    for k in range(3):
        d = sum(osc["bits"][i][k] for i in range(5) if (band >> i) & 1)
        t = osc["base"][k] + d - osc["g"][k] * d * d
        fl.append(1 / (t * (fix[band][k] if band in fix else 1.0)))
    lf = _quad(v, osc["v"], np.log(fl))
    return float(min(max(np.exp(-lf), 20e-12), TMAX_MODEL))


def osc_kd(osc, band, v, dv=1e-3):
    """dT/dv of the fit (s/V) at a band and control voltage."""
    return (osc_period(osc, band, v + dv) - osc_period(osc, band, v - dv)) / (2 * dv)


def osc_check(osc, seg, freqs, start):
    """Relative error (%) of the fit at the segments from index `start` on: list of
    (vctrl, band, measured Hz, fitted Hz, error %)."""
    out = []
    for (v, b), f in list(zip(seg, freqs))[start:]:
        ff = 1 / osc_period(osc, b, v)
        out.append((v, b, f, ff, 100 * (ff / f - 1)))
    return out


FIX_ROUNDS = 3            # fix_bands: rounds of measuring the bands around the pick at most


def fit_pick(osc, levels, ndiv):
    """The band that the logic's search keeps on the fit (lock_point's rule), band 0 when no band
    is fast enough at mid control."""
    from .coredeck import band_target
    fast = [b for b in range(32) if 1 / osc_period(osc, b, levels[1]) >= band_target(ndiv)]
    return max(fast) if fast else 0


def fix_bands(work, header, netlist, vdd, levels, osc, ndivs, log=print):
    """The bands around the logic's pick measured on their own: for each mode, the band that the
    search keeps on the fit and the bands either side of it (the bit fit puts a band 1 to 4 %
    off at mid control, which moves the pick by a band against the search's threshold and the
    lock along the curve), each at the three forced levels in one ring transient (ring_meas),
    unless it is a fit band (FIT_BANDS, exact already). Each measured band's periods over the
    bit fit's are its factors (osc.va's slots); then the pick is taken again on the corrected
    fit, and its neighbours measured too, FIX_ROUNDS rounds at most. Returns the list of (band,
    [factor at each level]); MeasError when more bands are needed than osc.va has slots."""
    from .model_deck import OSC_FIX_SLOTS
    done = {}
    for rnd in range(FIX_ROUNDS):
        cur = dict(osc, fix=sorted(done.items()))
        want = set()
        for n in ndivs:
            b = fit_pick(cur, levels, n)
            want |= {c for c in (b - 1, b, b + 1) if 0 <= c <= 31}
        want -= set(FIT_BANDS) | set(done)
        if not want:
            break
        if len(done) + len(want) > OSC_FIX_SLOTS:
            raise MeasError(f"the bands around the pick need {len(done) + len(want)} of osc.va's "
                            f"{OSC_FIX_SLOTS} slots")
        seg = [(v, c) for c in sorted(want) for v in levels]
        _, fr = ring_meas(os.path.join(work, f"fix{rnd}"), header, netlist, vdd, levels, seg=seg,
                          log=log)
        base = dict(osc, fix=[])
        for (v, c), f in zip(seg, fr):
            k = levels.index(v)
            done.setdefault(c, [1.0, 1.0, 1.0])[k] = (1 / f) / osc_period(base, c, v)
        log("ring: bands measured on their own (period over the bit fit's at lo/mid/hi): "
            + "; ".join(f"band {c} " + " / ".join(f"{x:.4f}" for x in done[c])
                        for c in sorted(want)))
    else:
        cur = dict(osc, fix=sorted(done.items()))
        if any({c for n in ndivs for c in (fit_pick(cur, levels, n) - 1, fit_pick(cur, levels, n),
                                          fit_pick(cur, levels, n) + 1) if 0 <= c <= 31}
               - set(FIT_BANDS) - set(done)):
            raise MeasError(f"the pick still moves after {FIX_ROUNDS} rounds of measuring the "
                            "bands around it")
    return sorted(done.items())


def lock_point(osc, levels, ndiv, f_ref=250e6):
    """The band and control at which the logic will lock the model ring, from its fit: the band
    search's rule (benches/lib/coredeck.py, band_target: the slowest band whose frequency at the
    forced mid level is at least KEEP_COUNT / COUNT_CYCLES of N f_ref), then the control voltage
    at which that band runs at N f_ref (bisection on the fit between the low and high forced
    levels, continued 0.1 V beyond them). Raises MeasError when no band is fast enough or the
    band's tuning does not reach N f_ref."""
    from .coredeck import band_target
    target, f0 = band_target(ndiv), ndiv * f_ref
    vmid = levels[1]
    fast = [b for b in range(32) if 1 / osc_period(osc, b, vmid) >= target]
    if not fast:
        raise MeasError(f"no band of the ring's fit runs {target / 1e9:.4f} GHz at mid control")
    band = max(fast)
    return band, lock_control(osc, band, levels, ndiv, f_ref)


def lock_control(osc, band, levels, ndiv, f_ref=250e6):
    """The control voltage at which `band` of the ring's fit runs at N f_ref (bisection between
    the low and high forced levels, continued 0.1 V beyond them); MeasError when the band's
    tuning does not reach it there."""
    f0 = ndiv * f_ref
    lo, hi = levels[0] - 0.1, levels[2] + 0.1
    flo, fhi = 1 / osc_period(osc, band, lo), 1 / osc_period(osc, band, hi)
    if not (min(flo, fhi) < f0 < max(flo, fhi)):
        raise MeasError(f"band {band}'s fit does not reach {f0 / 1e9:.4f} GHz between {lo:.3f} "
                        f"and {hi:.3f} V")
    rising = fhi > flo
    for _ in range(60):
        v = 0.5 * (lo + hi)
        if (1 / osc_period(osc, band, v) < f0) == rising:
            lo = v
        else:
            hi = v
    return 0.5 * (lo + hi)


def timing_meas(work, header, netlist, vdd, osdi, osc, levels, ndivs, band=None, log=print):
    """The blocks' timing at the corner, each by its own short transistor deck and the model's
    solve to it: the PFD's reset on-times, skew and lock-sense thresholds (model_pfd), the select
    gate's set and release delays (model_sel), and the mux's path difference and the injection's
    memory of the ring at the band and control where the logic will lock it for each N of ndivs
    (model_ring, at lock_point; with `band` given, at that band and the control where it runs
    at N f_ref: the preset runs). Returns (params {"pfd", "sel", "ring"}, figures {"pfd", "sel",
    "ring"}, seconds by block)."""
    import time
    from . import model_pfd, model_ring, model_sel
    secs, figs, params = {}, {}, {}
    t0 = time.time()
    figs["pfd"] = model_pfd.measure(os.path.join(work, "pfd"), header, netlist, vdd, log=log)
    params["pfd"] = model_pfd.model_params(figs["pfd"], os.path.join(work, "pfd_model"), vdd,
                                           log=log)
    secs["pfd"] = time.time() - t0
    t0 = time.time()
    figs["sel"] = model_sel.measure(os.path.join(work, "sel"), header, netlist, vdd, log=log)
    params["sel"] = model_sel.model_params(figs["sel"], os.path.join(work, "sel_model"), vdd,
                                           log=log)
    secs["sel"] = time.time() - t0
    t0 = time.time()
    figs["ring"], params["ring"] = {}, {}
    for n in ndivs:
        if band is None:
            b, v = lock_point(osc, levels, n)
        else:
            b, v = band, lock_control(osc, band, levels, n)
        log(f"ring timing at N = {n}: band {b}, control {v:.4f} V (the fit's lock point)")
        f = model_ring.measure(os.path.join(work, f"ring_{n}"), header, netlist, vdd, b, v, n,
                               log=log)
        figs["ring"][n] = f
        params["ring"][n] = model_ring.model_params(f, osc, params["sel"],
                                                    os.path.join(work, f"ring_model_{n}"), vdd,
                                                    log=log)
    secs["ring"] = time.time() - t0
    return params, figs, secs


def measure_blocks(work, header, netlist, vdd, trim, osdi, ndivs, edges=False, log=print):
    """Everything the model needs at this corner: returns (params for model_deck, info).
    osdi: model_deck.compile_va's compiled blocks (the forcing's and the timing's solves run
    them); ndivs: the N of the run's modes (the ring's timing is measured at each one's lock
    point; params["ring"] then holds one set by N)."""
    import time
    t0 = time.time()
    fm = filter_meas(os.path.join(work, "lpf"), header, netlist, vdd, trim)
    lv = (fm["levels"]["flo"], fm["levels"]["fmid"], fm["levels"]["fhi"])
    log(f"filter: range {fm['vmin']:.4f} to {fm['vmax']:.4f} V, forced lo/mid/hi "
        f"{lv[0]:.4f}/{lv[1]:.4f}/{lv[2]:.4f} V, trim {trim}"
        f" (R step {100 * fm['lpf']['rstep']:.2f} % a code); "
        f"poles {fm['poles'][1].real:.4e} +- j{abs(fm['poles'][1].imag):.4e} rad/s (dominant "
        f"three of the kept {fm['order'][0]} zeros / {fm['order'][1]} poles model, rms relative "
        f"residual {fm['resid']:.2e})")
    force = forcing_meas(os.path.join(work, "force"), header, netlist, vdd, trim)
    fp = forcing_params(os.path.join(work, "force"), fm["lpf"], force, vdd, osdi, log=log)
    fm["lpf"].update(fp)
    log(f"forcing: iin {force['g_iin'] * 1e3:.4f} mS to its level; vctrl settles (1 %) in "
        f"{force['t_settle'] * 1e9:.3f} ns from flo to fhi; model gfi {fp['gfi'] * 1e3:.4f} mS, "
        f"gfmp {fp['gfmp'] * 1e3:.4f} mS")
    cp = pump_meas(os.path.join(work, "cpump"), header, netlist, vdd, lv[1])
    log(f"pump: code 1 {cp['i_up'][0] * 1e6:.3f}/{cp['i_dn'][0] * 1e6:.3f} uA, code 63 "
        f"{cp['i_up'][-1] * 1e6:.2f}/{cp['i_dn'][-1] * 1e6:.2f} uA (up/dn); DAC fit error "
        f"{cp['fit_err_pct']:.2f} % at worst")
    extra = []
    if edges:
        extra = [(fm["vmin"], 31), (fm["vmax"], 0)]
    seg, freqs = ring_meas(os.path.join(work, "ring"), header, netlist, vdd, lv, extra=extra,
                           log=log)
    osc = osc_fit(lv, seg, freqs)
    nfit = 3 * len(FIT_BANDS)
    chk = osc_check(osc, seg, freqs, nfit)[:2]
    for v, b, f, ff, e in chk:
        log(f"ring check: band {b} at {v:.4f} V: measured {f / 1e9:.4f} GHz, fit {ff / 1e9:.4f} GHz "
            f"({e:+.3f} %)")
    osc["fix"] = fix_bands(os.path.join(work, "ring"), header, netlist, vdd, lv, osc, ndivs,
                           log=log)
    t_old = time.time() - t0
    tp, tf, ts = timing_meas(work, header, netlist, vdd, osdi, osc, lv, ndivs, log=log)
    log(f"block timing: {sum(ts.values()):.0f} s (" + ", ".join(f"{k} {v:.0f} s" for k, v in ts.items())
        + f"); the filter, forcing, pump and ring before it {t_old:.0f} s")
    info = {"filter": fm, "pump": cp, "ring_seg": seg, "ring_f": freqs, "ring_check": chk,
            "levels": lv, "force": force, "timing": tf, "timing_s": ts}
    if edges:
        info["band_low_hz"] = float(freqs[-2])
        info["band_high_hz"] = float(freqs[-1])
    params = {"osc": osc, "cp": {"up": cp["up"], "dn": cp["dn"]}, "lpf": fm["lpf"], **tp}
    return params, info


# --- the filter's forcing (model/lpf.va: gfi on iin, gfmp on m and p) ---------------------------
FORCE_ITEST = 1e-6        # the test current into iin while fmid forces it (A): a few mV against
                          # the forcing path's few kOhm, well inside the switches' linear range
FORCE_T_SWITCH = 4e-9     # flo forced until then, fhi from then (the switch's settle figure)
FORCE_TSTOP = 40e-9       # the string settles a level within 1 % in about 10 ns (circuits/lpf.sp)
FORCE_TMAX = 10e-12       # max step of the settle transients (transistor and model)
FORCE_SETTLE = 0.01       # the settle figure: vctrl within this share of the step from its end
FORCE_TOL = 0.03          # the model's settle time within this share of the transistor's
FORCE_ITER = 12           # secant steps on log(gfmp) at most


def settle_time(t, v, t0, tol=FORCE_SETTLE):
    """Time after t0 from which v stays within tol x |step| of its final value (the mean of its
    last 2 % of samples), the step being that value less v at t0; MeasError when v does not move
    or does not settle before the record's last 10 %."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    v0 = float(np.interp(t0, t, v))
    tail = t >= t[0] + 0.98 * (t[-1] - t[0])
    vf = float(np.mean(v[tail]))
    step = vf - v0
    if not abs(step) > 1e-3:
        raise MeasError(f"settle_time: the step is {step * 1e3:.3f} mV: nothing moved")
    out = np.nonzero((t > t0) & (np.abs(v - vf) > tol * abs(step)))[0]
    if len(out) == 0:
        raise MeasError("settle_time: v within the band at once after the switch")
    k = int(out[-1])
    if t[k] > t[0] + 0.9 * (t[-1] - t[0]):
        raise MeasError("settle_time: v settles only in the record's last 10 %")
    return float(t[k] - t0)


def forcing_meas(work, header, netlist, vdd, trim):
    """The lpf's forcing at the trim code: g_iin, the small-signal conductance from iin to its
    forced level with fmid high (two operating points, FORCE_ITEST into and out of iin; the
    forced level itself is filter_meas's), and t_settle, vctrl's settle time (FORCE_SETTLE of
    the step) when the forcing switches from flo to fhi at FORCE_T_SWITCH (the force inputs
    through the bit driver's resistance, iin loaded only by its wire, as with the pump off).
    Returns {"g_iin": S, "t_settle": s, "v_lo": V, "v_hi": V} (the levels before and after)."""
    os.makedirs(work, exist_ok=True)
    text = netlist_text(netlist)
    ports = subckt_ports(text, "lpf")
    if ports is None:
        raise MeasError("the netlist holds no lpf")
    rdrv = bitdrive.resistance(work, header)
    base = (f"Vdd vdd 0 {{vdd}}\nXbias vdd 0 vdd vbn vbp bias\nCload vctrl 0 5f\n"
            + _bits(trim, 5, "r", rdrv) + "Cw_iin iin 0 {cwire}\n")
    # 1. g_iin: two operating points, the test current out of and into iin
    deck = os.path.join(work, "force_g.sp")
    with open(deck, "w") as f:
        f.write(_head("lpf forcing conductance at iin", header, netlist) + base
                + bitdrive.source("fm", "{vdd}", rdrv) + "\n"
                + _lpf_inst(ports, fmid="fm")
                + f"Itest 0 iin dc {FORCE_ITEST:.3e}\n.control\nset num_threads=1\nop\n"
                "print v(iin)\nalter Itest dc = " + f"{-FORCE_ITEST:.3e}" + "\nop\nprint v(iin)\n"
                "quit\n.endc\n.end\n")
    out = spice.run(deck)
    vals = [float(x) for x in re.findall(r"^v\(iin\)\s*=\s*([-+0-9.eE]+)", out, re.M)]
    if len(vals) != 2:
        raise MeasError(f"forcing: {len(vals)} of 2 operating points printed v(iin)")
    dv = vals[0] - vals[1]
    if not dv > 0:
        raise MeasError(f"forcing: v(iin) did not rise with the current into it ({dv:.3e} V)")
    g_iin = 2 * FORCE_ITEST / dv
    # 2. t_settle: flo, then fhi
    edge = 20e-12
    ts = FORCE_T_SWITCH
    lo = f"PWL(0 {{vdd}} {ts:.6e} {{vdd}} {ts + edge:.6e} 0)"
    hi = f"PWL(0 0 {ts:.6e} 0 {ts + edge:.6e} {{vdd}})"
    deck = os.path.join(work, "force_settle.sp")
    raw = os.path.join(work, "force_settle.raw")
    with open(deck, "w") as f:
        f.write(_head("lpf forcing switched from flo to fhi", header, netlist) + base
                + bitdrive.source("fl", lo, rdrv) + "\n" + bitdrive.source("fh", hi, rdrv) + "\n"
                + _lpf_inst(ports, flo="fl", fhi="fh")
                + ".option method=trap\n.control\nset num_threads=1\nset filetype=binary\n"
                f"save v(vctrl)\ntran 1p {FORCE_TSTOP:.6e} 0 {FORCE_TMAX:.3e}\n"
                "write force_settle.raw\nquit\n.endc\n.end\n")
    _fresh(raw)
    spice.run(deck)
    d = spice.read_raw(raw)
    os.remove(raw)
    spice.check_reached(d["time"], FORCE_TSTOP, "lpf forcing settle")
    t, v = d["time"], d["v(vctrl)"]
    v_lo = float(np.interp(ts, t, v))
    v_hi = float(np.mean(v[t >= 0.98 * FORCE_TSTOP]))
    if not v_hi > v_lo + 0.05:
        raise MeasError(f"forcing: vctrl went from {v_lo:.4f} to {v_hi:.4f} V on the switch to fhi")
    return {"g_iin": g_iin, "t_settle": settle_time(t, v, ts), "v_lo": v_lo, "v_hi": v_hi}


def _lpf_model_settle(work, lpf, gfi, gfmp, vdd, osdi, tag):
    """vctrl's settle time in model/lpf.va with the forcing switched from flo to fhi as in
    forcing_meas (ideal force inputs: the model is behavioural)."""
    from . import model_deck as md
    p = dict(lpf, gfi=gfi, gfmp=gfmp)
    ts, edge = FORCE_T_SWITCH, 20e-12
    deck = os.path.join(work, tag + ".sp")
    raw = os.path.join(work, tag + ".raw")
    with open(deck, "w") as f:
        f.write(f"* model lpf forcing settle (written by benches/lib/model_meas.py)\n"
                f".param vdd={vdd:.6f}\nVdd vdd 0 {{vdd}}\n"
                + bitdrive_free_bits(p["code0"])
                + f"Vfl flo 0 PWL(0 {{vdd}} {ts:.6e} {{vdd}} {ts + edge:.6e} 0)\n"
                + f"Vfh fhi 0 PWL(0 0 {ts:.6e} 0 {ts + edge:.6e} {{vdd}})\nVfm fmid 0 0\n"
                "Nlpf vdd 0 0 iin vctrl fmid flo fhi r0 r1 r2 r3 r4 lpf_m\n"
                + md.lpf_model_line(p) + "\n.option method=trap\n.control\n"
                + f"pre_osdi {osdi['lpf']}\nset num_threads=1\nset filetype=binary\n"
                f"save v(vctrl)\ntran 1p {FORCE_TSTOP:.6e} 0 {FORCE_TMAX:.3e}\nwrite {tag}.raw\n"
                "quit\n.endc\n.end\n")
    _fresh(raw)
    spice.run(deck)
    d = spice.read_raw(raw)
    os.remove(raw)
    spice.check_reached(d["time"], FORCE_TSTOP, "model lpf forcing settle")
    return settle_time(d["time"], d["v(vctrl)"], ts)


def bitdrive_free_bits(code):
    """The trim bits of a model deck as ideal levels (the model is behavioural)."""
    return "".join(f"Vr{i} r{i} 0 {'{vdd}' if (code >> i) & 1 else 0}\n" for i in range(5))


def forcing_params(work, lpf, force, vdd, osdi, log=print):
    """model/lpf.va's forcing: gfi = the measured g_iin (the model's iin is forced through gfi
    alone, so its small-signal conductance to the level is gfi, as the transistor's g_iin), and
    gfmp (m and p) solved by a secant on log(gfmp) until the model's settle time is within
    FORCE_TOL of the transistor's t_settle; a miss or a model settle that does not move with
    gfmp raises MeasError. Returns {"gfi": S, "gfmp": S}."""
    gfi = float(force["g_iin"])
    target = float(force["t_settle"])
    xs, ys = [], []
    x = np.log(gfi)
    for k in range(FORCE_ITER):
        t = _lpf_model_settle(work, lpf, gfi, float(np.exp(x)), vdd, osdi, f"force_model_{k}")
        xs.append(x)
        ys.append(np.log(t / target))
        log(f"forcing: model gfmp {np.exp(x) * 1e3:.4f} mS settles in {t * 1e9:.3f} ns (the "
            f"transistor's {target * 1e9:.3f} ns)")
        if abs(t / target - 1) <= FORCE_TOL:
            return {"gfi": gfi, "gfmp": float(np.exp(x))}
        if len(xs) == 1:
            x = x + (0.7 if ys[0] > 0 else -0.7)
            continue
        slope = (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
        if not slope < 0:
            raise MeasError(f"forcing: the model's settle time does not fall as gfmp rises "
                            f"(slope {slope:.3g}); its fastest is not the transistor's")
        x = xs[-1] - ys[-1] / slope
        x = float(np.clip(x, xs[-1] - 2.0, xs[-1] + 2.0))
    raise MeasError(f"forcing: no gfmp within {100 * FORCE_TOL:.0f} % of the transistor's settle "
                    f"time in {FORCE_ITER} model runs")
