"""Mismatch helpers for rotrak's mismatch bench (benches/mismatch.py).

* mismatch_netlist: a copy of a netlist of .subckt blocks in which every transistor line (instance
  name starting with N, the BSIM-CMG devices of the kit) gets `delvtrand` drawn from a normal
  distribution of sigma 20 mV / sqrt(nfin) (the specification's mismatch), from a fixed seed
  (numpy default_rng). Blocks that a deck instantiates more than once can be copied under new
  names (NAME_m1, NAME_m2, ...), each copy with its own draws.
* zero_crossing: where a straight line through two points crosses zero.
* interp: the value at x of the line through two points.
* first_excess: the first output period's excess after the injected edge over the natural one,
  taken at the zero of the charge by the line through the two injected cycles.
* figure: |mean| + 3 sigma (sample standard deviation) of the per-seed values.
* calibration_step: the next deck value of a fixed-point calibration (deck value = the value the
  run measures), its gain from the slope seen over the last two runs.
* the lock-sense flags at a seed's zero-charge point: cycle_good (the lock detector's rule),
  read_flags (one window's flags from a waveform table, with the premises that the reading is of
  that window), flag_verdict (the flags at z from two cycles that bracket it), flag_placement
  and flag_pulses (where the steered run puts its flag cycles), and drive, the steered run
  itself (this file's __main__ is its driver for spice.run_driver).

Every function raises MismatchError on unusable input; none returns a silent default
(read_flags returns a failed premise as text, which flag_verdict passes on as no verdict).
"""
from __future__ import annotations

import math
import re

import numpy as np

SIGMA_1FIN = 0.020       # V, threshold offset of a one-fin device (specification, mismatch)


class MismatchError(ValueError):
    """Unusable input for a mismatch computation."""


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)
_NFIN = re.compile(r"\bnfin\s*=\s*([0-9.eE+-]+)", re.I)


def _join_continuations(lines):
    """Join SPICE continuation lines ('+' first) onto the line before them."""
    out = []
    for ln in lines:
        if ln.lstrip().startswith("+") and out:
            out[-1] = out[-1].rstrip("\n") + " " + ln.lstrip()[1:].strip() + "\n"
        else:
            out.append(ln if ln.endswith("\n") else ln + "\n")
    return out


def split_subckts(text):
    """Return (preamble lines, {name: list of lines from .subckt to .ends}, order of names)."""
    lines = _join_continuations(text.splitlines(keepends=True))
    pre, blocks, order, cur, name = [], {}, [], None, None
    for ln in lines:
        m = _SUBCKT.match(ln)
        if cur is None and m:
            name = m.group(1).lower()
            cur = [ln]
            continue
        if cur is not None:
            cur.append(ln)
            if _ENDS.match(ln):
                if name in blocks:
                    raise MismatchError(f"subcircuit {name} defined twice")
                blocks[name] = cur
                order.append(name)
                cur, name = None, None
            continue
        pre.append(ln)
    if cur is not None:
        raise MismatchError(f"subcircuit {name} has no .ends")
    return pre, blocks, order


def is_device(line):
    """A transistor line: first token starts with N (not a comment, not a dot card)."""
    s = line.strip()
    return bool(s) and s[0] in "Nn"


def shift_block(lines, rng, sigma1=SIGMA_1FIN, rename=None):
    """Lines of one subcircuit with delvtrand on every device; rename=(old, new) renames it.
    Returns (lines, list of (device name, nfin, delvtrand))."""
    out, draws = [], []
    for k, ln in enumerate(lines):
        if k == 0 and rename is not None:
            old, new = rename
            ln = re.sub(r"(\.subckt\s+)" + re.escape(old) + r"\b", r"\g<1>" + new, ln, count=1,
                        flags=re.I)
        if k > 0 and is_device(ln):
            if re.search(r"\bdelvtrand\s*=", ln, re.I):
                raise MismatchError(f"device line already sets delvtrand: {ln.strip()}")
            m = _NFIN.search(ln)
            if not m:
                raise MismatchError(f"device line without nfin: {ln.strip()}")
            nfin = float(m.group(1))
            if not nfin > 0:
                raise MismatchError(f"nfin must be positive: {ln.strip()}")
            dv = sigma1 / math.sqrt(nfin) * rng.standard_normal()
            draws.append((ln.split()[0], nfin, dv))
            ln = ln.rstrip("\n") + f" delvtrand={dv:.6e}\n"
        out.append(ln)
    return out, draws


def mismatch_netlist(text, seed, copies=None, sigma1=SIGMA_1FIN, only=None):
    """The netlist text with every device shifted (seed: an integer >= 0; seed 0 gives no shift,
    the nominal netlist, with the copies made all the same). copies: {name: k} writes NAME_m1 ..
    NAME_mk in place of NAME (each with its own draws). Draws follow the order of the subcircuits
    in the text, then the copies in order. only: a set of subcircuit names (the names in the text):
    only their devices are shifted, the others get 0 V, and the draws stay those of the full
    netlist (for finding which block a seed's error comes from). Returns (text, draws) with draws
    a list of (subcircuit, device, nfin, delvtrand)."""
    if int(seed) != seed or seed < 0:
        raise MismatchError(f"seed must be an integer >= 0 (got {seed!r})")
    copies = {k.lower(): int(v) for k, v in (copies or {}).items()}
    pre, blocks, order = split_subckts(text)
    for name, k in copies.items():
        if name not in blocks:
            raise MismatchError(f"no subcircuit {name} to copy")
        if k < 1:
            raise MismatchError(f"copies of {name} must be >= 1")
    rng = np.random.default_rng(int(seed))
    s1 = sigma1 if seed > 0 else 0.0
    if only is not None:
        only = {o.lower() for o in only}
        missing = only - set(blocks)
        if missing:
            raise MismatchError(f"no subcircuit {', '.join(sorted(missing))}")
    out, draws = list(pre), []
    for name in order:
        n = copies.get(name)
        if n is None:
            lines, d = shift_block(blocks[name], rng,
                                   s1 if only is None or name in only else 0.0)
            out += lines
            draws += [(name, *x) for x in d]
        else:
            for i in range(1, n + 1):
                new = f"{name}_m{i}"
                lines, d = shift_block(blocks[name], rng,
                                       s1 if only is None or name in only else 0.0,
                                       rename=(name, new))
                out += lines
                draws += [(new, *x) for x in d]
    return "".join(out), draws


def zero_crossing(x0, y0, x1, y1):
    """x where the line through (x0, y0) and (x1, y1) is zero."""
    vals = [float(v) for v in (x0, y0, x1, y1)]
    if not all(math.isfinite(v) for v in vals):
        raise MismatchError("non-finite input")
    x0, y0, x1, y1 = vals
    if x1 == x0 or y1 == y0:
        raise MismatchError("the two points give no line with a zero")
    return x0 - y0 * (x1 - x0) / (y1 - y0)


def interp(x0, y0, x1, y1, x):
    """Value at x of the line through (x0, y0) and (x1, y1)."""
    vals = [float(v) for v in (x0, y0, x1, y1, x)]
    if not all(math.isfinite(v) for v in vals):
        raise MismatchError("non-finite input")
    x0, y0, x1, y1, x = vals
    if x1 == x0:
        raise MismatchError("the two points have the same x")
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def first_excess(dt_a, p_a, dt_b, p_b, z, p_nat):
    """The first output period's excess after the injected edge over the natural one: the first
    period after the injected edge at fb-minus-ref dt = z (the line through the two injected
    cycles' (dt, period) points) less the first period after a natural edge, p_nat. Raises
    MismatchError on a missing or non-finite input, a period that is not positive or two cycles
    at one dt."""
    vals = [dt_a, p_a, dt_b, p_b, z, p_nat]
    if any(v is None for v in vals):
        raise MismatchError("a missing input to the first period's excess")
    p_a, p_b, p_nat = float(p_a), float(p_b), float(p_nat)
    if not all(math.isfinite(v) and v > 0 for v in (p_a, p_b, p_nat)):
        raise MismatchError(f"periods must be finite and positive (got {p_a!r}, {p_b!r}, "
                            f"{p_nat!r})")
    return interp(dt_a, p_a, dt_b, p_b, z) - p_nat


def figure(values):
    """(|mean| + 3 sigma, mean, sigma) of the per-seed values; sigma with ddof = 1."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size < 2:
        raise MismatchError("need at least two values")
    if not np.all(np.isfinite(v)):
        raise MismatchError("non-finite value")
    mean = float(v.mean())
    sigma = float(v.std(ddof=1))
    return abs(mean) + 3 * sigma, mean, sigma


def calibration_step(history, first=1.0, lo=0.2, hi=1.0):
    """The next deck value x of a calibration that seeks x = m(x), m the value a run with deck
    value x measures. history: the runs so far as (x, m) pairs, the last run last. The step moves
    the share g of the way from x to m: g = first after one run; after two or more, g = 1 / (1 -
    b), b = the slope of m against x over the last two runs (for a straight m this lands on its
    fixed point: the secant), kept within lo .. hi (hi = 1, the full step, where m rises with x;
    lo where m falls steeply and a full step would alternate). Two runs at one x give g = first.
    Raises MismatchError on no history, a non-finite value or bounds outside 0 < lo <= hi."""
    if not history:
        raise MismatchError("no calibration run to step from")
    pts = [(float(x), float(m)) for x, m in history]
    if not all(math.isfinite(v) for p in pts for v in p):
        raise MismatchError("non-finite calibration value")
    if not 0 < lo <= hi or not lo <= first <= hi:
        raise MismatchError(f"calibration gains out of order: lo {lo}, first {first}, hi {hi}")
    x, m = pts[-1]
    g = first
    if len(pts) >= 2 and pts[-2][0] != x:
        x0, m0 = pts[-2]
        b = (m - m0) / (x - x0)
        g = hi if b >= 1 else min(max(1.0 / (1.0 - b), lo), hi)
    return x + g * (m - x)


# ---- the ring opened at its fb stage (the mismatch bench's slice builds on ring.sp itself)

RING_PORTS_KNOWN = ("vdd", "vss", "vctrl", "ref", "sel", "b0", "b1", "b2", "b3", "b4", "out", "fb",
                    "y")


def element_nodes(line):
    """(name, nodes, subcircuit or None) of one element line of a subcircuit body. X lines: the
    tokens up to the first parameter (k=v), the last of them the subcircuit; N and M (transistors):
    four nodes; C, R and L: two. Any other element raises MismatchError (the slice cannot tell
    what it connects)."""
    toks = line.split()
    if not toks:
        raise MismatchError("empty element line")
    name, kind = toks[0], toks[0][0].lower()
    if any(t == "=" for t in toks):
        raise MismatchError(f"cannot read the element line: {line.strip()}")
    if kind == "x":
        pos = []
        for t in toks[1:]:
            if "=" in t:
                break
            pos.append(t)
        if len(pos) < 2:
            raise MismatchError(f"subcircuit instance without nodes: {line.strip()}")
        return name, pos[:-1], pos[-1]
    if kind in "nm":
        if len(toks) < 6:
            raise MismatchError(f"transistor line with too few fields: {line.strip()}")
        return name, toks[1:5], None
    if kind in "crl":
        if len(toks) < 4:
            raise MismatchError(f"two-terminal line with too few fields: {line.strip()}")
        return name, toks[1:3], None
    raise MismatchError(f"element kind {name[0]} not handled in the ring: {line.strip()}")


def ring_body(text, name="ring"):
    """(ports, element lines) of .subckt NAME in a netlist text (continuations joined, comments
    and blank lines dropped). Raises MismatchError when it is missing, holds no element or holds a
    dot card other than its .ends."""
    _pre, blocks, _order = split_subckts(text)
    if name not in blocks:
        raise MismatchError(f"no .subckt {name}")
    lines = blocks[name]
    ports = lines[0].split()[2:]
    body = []
    for ln in lines[1:-1]:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("."):
            raise MismatchError(f".subckt {name}: dot card inside the body: {s}")
        body.append(s)
    if not body:
        raise MismatchError(f".subckt {name} holds no element")
    return ports, body


def open_ring(text, new_name, src="out", dst="fb", drive="outd", cell_names=None, name="ring"):
    """The ring of `text` as a subcircuit NEW_NAME opened at the input of its fb stage: every
    element that connects both `src` (out) and `dst` (fb) -- the stage that makes fb from out,
    with anything else that ring.sp puts between the two (a keeper) -- takes the new last port
    `drive` where it took `src`; all else is ring.sp's, element for element. cell_names(cell, k)
    gives the subcircuit that the k-th (from 1) instance of `cell` in the body instantiates
    (default: the cell itself), so that each copy can carry its own mismatch draws.
    Returns (text, ports with drive last, names of the rewired elements, {cell: instances})."""
    ports, body = ring_body(text, name)
    for p in (src, dst):
        if p not in ports:
            raise MismatchError(f".subckt {name} has no port {p}")
    if drive in ports:
        raise MismatchError(f".subckt {name} already has a port {drive}")
    counts, rewired, out = {}, [], []
    for ln in body:
        el, nodes, cell = element_nodes(ln)
        toks = ln.split()
        n_nodes = len(nodes)
        new_nodes = list(nodes)
        if src in nodes and dst in nodes:
            new_nodes = [drive if n == src else n for n in nodes]
            rewired.append(el)
        rest = toks[1 + n_nodes:]
        if cell is not None:
            k = counts.get(cell.lower(), 0) + 1
            counts[cell.lower()] = k
            sub = cell_names(cell.lower(), k) if cell_names else cell
            rest = [sub] + rest[1:]
        out.append(" ".join([el] + new_nodes + rest))
    if not rewired:
        raise MismatchError(f".subckt {name}: no element connects both {src} and {dst}")
    new_ports = ports + [drive]
    txt = "\n".join([f".subckt {new_name} " + " ".join(new_ports)] + out + [f".ends {new_name}", ""])
    return txt, new_ports, rewired, counts


def control_at(target, points):
    """The control voltage at which the parabola through three (control, frequency) points reaches
    the frequency target, inside the span of the points (the loop's control in lock: the free
    ring at N x f_ref). Raises MismatchError when the target lies outside the frequencies measured
    or the points are not three distinct, monotonic ones."""
    pts = sorted((float(v), float(f)) for v, f in points)
    if len(pts) != 3 or not all(math.isfinite(x) for p in pts for x in p):
        raise MismatchError("need three finite (control, frequency) points")
    (v0, f0), (v1, f1), (v2, f2) = pts
    if not (v0 < v1 < v2):
        raise MismatchError("the three controls are not distinct")
    inc, dec = f0 < f1 < f2, f0 > f1 > f2
    if not (inc or dec):
        raise MismatchError("the frequency is not monotonic in the control")
    t = float(target)
    if not (min(f0, f2) <= t <= max(f0, f2)):
        raise MismatchError(f"target {t:.6g} outside the measured {min(f0, f2):.6g} .. "
                            f"{max(f0, f2):.6g}")
    c = np.polyfit([v0, v1, v2], [f0 - t, f1 - t, f2 - t], 2)
    roots = [r.real for r in np.roots(c) if abs(r.imag) < 1e-12 * max(1.0, abs(r.real))]
    inside = [r for r in roots if v0 - 1e-12 <= r <= v2 + 1e-12]
    if len(inside) != 1:
        raise MismatchError(f"{len(inside)} controls inside {v0:.4g} .. {v2:.4g} reach the target")
    return float(inside[0])


# ---- the lock-sense flags at the seed's zero-charge point (the mismatch bench's flag cycles)
#
# The rule of a good cycle is the logic's lock detector's (rtl/rotrak_lockdet.sv, its header;
# the register map, "rotrak logic: register map, sequencer and start-up timing", section "Lock
# detector"): both flags 0 AND ld_cmp changed since the cycle before; any other cycle is bad.

FLAG_RAIL = 0.15         # a flag or ld_cmp is read within this share of vdd of a rail


def cycle_good(up, dn, cmp_changed):
    """The lock detector's rule for one cycle (rtl/rotrak_lockdet.sv: bad = up | dn | (cmp_s ==
    cmp_d)): 1 when both flags are 0 and ld_cmp changed, else 0. Raises MismatchError on a value
    that is not 0 or 1."""
    vals = (up, dn, cmp_changed)
    if any(v not in (0, 1) for v in vals):
        raise MismatchError(f"flags must be 0 or 1 (got {vals!r})")
    return int(up == 0 and dn == 0 and cmp_changed == 1)


def zero_settled(z, dts, tol=1.5e-12):
    """Whether a slice run's zero of the charge z can be taken from its two injected cycles at
    fb-minus-ref times dts: it lies between them, or within tol of their middle."""
    lo, hi = sorted(float(x) for x in dts)
    return lo <= z <= hi or abs(z - 0.5 * (lo + hi)) <= tol


def _crossings(t, v, level, rising=True):
    """Linear-interpolated crossings of level (rising, or falling with rising=False)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if not rising:
        v = -v
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def one_crossing(t, v, level, a, b, what, rising=True):
    """The one crossing of level in [a, b]; MismatchError when there are none or several."""
    c = _crossings(t, v, level, rising)
    c = c[(c >= a) & (c <= b)]
    if c.size != 1:
        raise MismatchError(f"{c.size} {'rising' if rising else 'falling'} crossings of {what} in "
                            f"[{a * 1e9:.4f}, {b * 1e9:.4f}] ns")
    return float(c[0])


def cycle_dt_charge(t, v_ref, v_fb, i_pump, T, vdd, q_win):
    """(fb-minus-ref time of the mid-supply rising crossings, the pump's charge over T + q_win) of
    one injected cycle whose reference edge is at T (ref within 20 ps of T, fb within 80 ps, as
    the bench's measure() looks for them). MismatchError on a missing crossing, a window the run
    does not cover or too few points in it."""
    t = np.asarray(t, dtype=float)
    h = vdd / 2
    t_ref = one_crossing(t, v_ref, h, T - 20e-12, T + 20e-12, "ref")
    t_fb = one_crossing(t, v_fb, h, T - 80e-12, T + 80e-12, "fb")
    a, b = T + q_win[0], T + q_win[1]
    if not (t[0] <= a and b <= t[-1]):
        raise MismatchError(f"the run does not cover the charge window [{a * 1e9:.3f}, "
                            f"{b * 1e9:.3f}] ns")
    w = (t >= a) & (t <= b)
    if np.count_nonzero(w) < 10:
        raise MismatchError("too few points in the charge window")
    i = np.asarray(i_pump, dtype=float)
    return t_fb - t_ref, float(np.sum(0.5 * (i[w][1:] + i[w][:-1]) * np.diff(t[w])))


def flag_placement(t, v_ref, v_fb, i_pump, plan):
    """Where the flag cycles go, from the run so far (the steered slice run halts after its two
    injected cycles' charge windows): z, the zero of the charge by the line through the two
    cycles (as the bench's measure() takes it), and the fb-minus-ref targets of the flag cycles,
    z - delta and z + delta less the run's placement offset (the mean of the two cycles' measured
    dt minus their targets: the seed's own delays move fb against the deck's outd). plan: vdd,
    q_win, t_inj (the two cycles' reference edges), dts (their targets), delta, settle_tol.
    Returns a dict: z, dts_meas, qs, offset, settled (mismatch.zero_settled), targets (None when
    not settled: the bench runs the seed again and reads no flags in this run)."""
    rows = [cycle_dt_charge(t, v_ref, v_fb, i_pump, T, plan["vdd"], plan["q_win"])
            for T in plan["t_inj"]]
    (d0, q0), (d1, q1) = rows
    z = zero_crossing(d0, q0, d1, q1)
    offset = 0.5 * ((d0 - plan["dts"][0]) + (d1 - plan["dts"][1]))
    ok = zero_settled(z, (d0, d1), plan["settle_tol"])
    targets = [z - plan["delta"] - offset, z + plan["delta"] - offset] if ok else None
    return dict(z=z, dts_meas=[d0, d1], qs=[q0, q1], offset=offset, settled=bool(ok),
                targets=targets)


def flag_pulses(T, dt, *, ds2, half, period, tr_outd, tr, vdd):
    """The PULSE sources (v0, v1, td, tr, tf, pw, per) of one flag cycle whose reference edge is
    at T and whose fb should rise dt after it, placed as the bench's deck places an injected
    cycle: outd (out as the fb stage sees it) high for `half` in each of the two ring periods
    before fb's rise, falling ds2 before it; `last` high from 60 ps after the first of those
    rises to 60 ps after the second (the divider's timing: it covers the y rise of cycle N-1).
    One pulse each (per far beyond the run). (The reference's pulse, at a fixed time, is in the
    deck's PWL.)"""
    tf = T + dt - ds2
    t_up = tf - half
    t_up0 = t_up - period
    per = 1.0
    top = lambda a, b, e: (0.0, vdd, a - e / 2, e, e, (b - a) - e, per)  # noqa: E731
    return {"outd0": top(t_up0, t_up0 + half, tr_outd), "outd1": top(t_up, t_up + half, tr_outd),
            "last": top(t_up0 + 60e-12, t_up + 60e-12, tr)}


def _level(t, v, at, vdd, rail=FLAG_RAIL):
    x = float(np.interp(at, t, v))
    if x >= (1 - rail) * vdd:
        return 1, x
    if x <= rail * vdd:
        return 0, x
    return None, x


def read_flags(t, waves, T, t_read, t_next, vdd, what="flag cycle"):
    """The lock-sense outputs of one injected window, read at t_read, after the window's changes,
    and held from there to t_next (the logic captures them at clk_ref's falling edge, half a
    reference period after the edge: "rotrak logic: register map, sequencer and start-up
    timing", "Lock detector"), with the premises that the reading is of this window (a waveform table: t and waves, a dict with sel, ref, fb, cku,
    ckd, ld_up, ld_dn, ld_cmp):
      - the window: sel rises once before the earlier of ref's and fb's mid-supply rises (within
        500 ps before T) and falls once after the later, before t_read;
      - the flops clocked in it: lock_sense's clocks cku (the UP channel, whose clock also
        toggles ld_cmp) and ckd (the DN channel) each rose once after sel's rise and before
        t_read;
      - the level read after the sample and before the next window: ld_up, ld_dn and ld_cmp each
        at a rail (within FLAG_RAIL x vdd) at t_read, after both clocks, and with no mid-supply
        crossing from t_read to t_next (the next window's opening, or the end of the run): each
        change of the window lies before the read, and the level read holds to the next window;
      - ld_cmp's level before the window (at sel's rise less 20 ps) at a rail.
    Returns a dict: up, dn, cmp_changed (0 or 1; None when a premise fails), premise (None, or
    the first failed premise as text), t_sel_on, t_sel_off, dt (fb-minus-ref at mid-supply)."""
    t = np.asarray(t, dtype=float)
    h = vdd / 2
    res = dict(up=None, dn=None, cmp_changed=None, premise=None, dt=None, t_sel_on=None,
               t_sel_off=None)
    try:
        if not (t[0] <= T - 500e-12 and t_next <= t[-1] + 1e-15 and T < t_read < t_next):
            raise MismatchError(f"the run ({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns) does not hold "
                                f"the window at {T * 1e9:.3f} ns, its read and the next window")
        t_ref = one_crossing(t, waves["ref"], h, T - 20e-12, T + 20e-12, "ref")
        t_fb = one_crossing(t, waves["fb"], h, T - 80e-12, T + 80e-12, "fb")
        res["dt"] = t_fb - t_ref
        on = one_crossing(t, waves["sel"], h, T - 500e-12, t_read, "sel")
        off = one_crossing(t, waves["sel"], h, on, t_read, "sel", rising=False)
        res["t_sel_on"], res["t_sel_off"] = on, off
        if not on < min(t_ref, t_fb):
            raise MismatchError(f"sel rose {(on - min(t_ref, t_fb)) * 1e12:+.1f} ps after the "
                                "earlier of ref and fb (the window must be open at both)")
        if not off > max(t_ref, t_fb):
            raise MismatchError("sel fell before the later of ref and fb")
        for ck in ("cku", "ckd"):
            one_crossing(t, waves[ck], h, on, t_read, ck)
        cmp_before, x = _level(t, waves["ld_cmp"], on - 20e-12, vdd)
        if cmp_before is None:
            raise MismatchError(f"ld_cmp at {x:.3f} V before the window (not at a rail)")
        lev = {}
        for n in ("ld_up", "ld_dn", "ld_cmp"):
            v = np.asarray(waves[n], dtype=float)
            lev[n], x = _level(t, v, t_read, vdd)
            if lev[n] is None:
                raise MismatchError(f"{n} at {x:.3f} V at the read, {(t_read - T) * 1e12:.0f} ps "
                                    "after the edge (not at a rail)")
            late = [c for r in (True, False) for c in _crossings(t, v, h, r)
                    if t_read <= c <= t_next]
            if late:
                raise MismatchError(f"{n} crosses mid-supply at {late[0] * 1e9:.4f} ns, after the "
                                    f"read and before the next window at {t_next * 1e9:.4f} ns")
        res.update(up=lev["ld_up"], dn=lev["ld_dn"], cmp_changed=int(lev["ld_cmp"] != cmp_before))
    except MismatchError as e:
        res.update(up=None, dn=None, cmp_changed=None, premise=f"{what}: {e}")
    return res


def flag_verdict(z, cycles, near):
    """The die's lock-sense reading at its zero-charge point z, from the flag cycles (read_flags'
    dicts, each with its dt) that bracket it. Premises (any one failed: premise says which, and
    good = 0): every cycle's own premises hold; two cycles, one at dt <= z and one at dt >= z,
    each within `near` of z. The flags are monotonic in dt (ld_up = 1 above a threshold, ld_dn =
    1 below one: lock_sense's header), so the flag at z lies between its values at the two
    cycles: where they agree, that is its value at z; where they differ a threshold lies inside
    the bracket and the flag at z is not known (None). good = 1 only when both cycles are good
    by the lock detector's rule (cycle_good): then ld_up(z) <= ld_up(upper) = 0, ld_dn(z) <=
    ld_dn(lower) = 0, and ld_cmp changed in both. Returns a dict: up, dn, cmp_changed (at z, or
    None), good, premise, lo and hi (the two cycles' dt)."""
    z = float(z)
    out = dict(up=None, dn=None, cmp_changed=None, good=0, premise=None, lo=None, hi=None)
    if not math.isfinite(z) or not near > 0:
        raise MismatchError(f"bad zero {z!r} or distance {near!r}")
    if len(cycles) != 2:
        out["premise"] = f"{len(cycles)} flag cycles (need two about z)"
        return out
    bad = [c["premise"] for c in cycles if c.get("premise")]
    if bad:
        out["premise"] = bad[0]
        return out
    lo, hi = sorted(cycles, key=lambda c: c["dt"])
    out["lo"], out["hi"] = lo["dt"], hi["dt"]
    if not (lo["dt"] <= z <= hi["dt"]):
        out["premise"] = (f"the flag cycles at dt {lo['dt'] * 1e12:.2f} and {hi['dt'] * 1e12:.2f} "
                          f"ps do not bracket z = {z * 1e12:.2f} ps")
        return out
    if max(z - lo["dt"], hi["dt"] - z) > near:
        out["premise"] = (f"a flag cycle lies more than {near * 1e12:.1f} ps from z = "
                          f"{z * 1e12:.2f} ps (dt {lo['dt'] * 1e12:.2f}, {hi['dt'] * 1e12:.2f} ps)")
        return out
    for k in ("up", "dn", "cmp_changed"):
        out[k] = lo[k] if lo[k] == hi[k] else None
    out["good"] = int(cycle_good(lo["up"], lo["dn"], lo["cmp_changed"]) == 1
                      and cycle_good(hi["up"], hi["dn"], hi["cmp_changed"]) == 1)
    return out


# ---- the steered slice run (python benches/lib/mismatch.py PLAN.json DECK, spice.run_driver)

DRIVE_RAW = "out.raw"
DRIVE_RESULT = "flags.json"


def drive(plan, deck, echo=print):
    """The slice run with flag cycles, steered while it runs (benches/lib/ngshared.py): it halts
    at plan t_halt (after the two injected cycles' charge windows), takes z and the flag cycles'
    targets from the run so far (flag_placement), moves the flag cycles' outd and `last` pulses
    there (alter), and resumes to plan tstop. When z is not settled the run ends at the halt
    (the bench runs the seed again; no flags are read in it). Writes DRIVE_RAW; returns the
    record (placement, the pulses, the halt)."""
    import os
    import sys
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    from lib.ngshared import NgError, NgShared
    from lib.closed_driver import HaltMarker
    ng = NgShared(echo=None)
    mark = HaltMarker()
    ng._echo = lambda text: echo(mark(text))
    ng.start_up()
    ng.cmd(f"source {deck}")
    p = plan
    ng.cmd(f"stop when time > {p['t_halt']:.9e}")
    ng.cmd(f"tran 0.5p {p['tstop']:.9e} 0 {p['tmax']:.4e} uic")
    t = ng.vec("time")
    if t[-1] < p["t_halt"]:
        raise NgError(f"the run ended at {t[-1] * 1e9:.4f} ns, before its halt at "
                      f"{p['t_halt'] * 1e9:.4f} ns")
    pl = flag_placement(t, ng.vec("v(ref)"), ng.vec("v(fb)"), ng.vec("i(vout)"), p)
    rec = dict(t_halt=float(t[-1]), placement=pl, pulses=None, t_end=None)
    if pl["targets"] is not None:
        pulses = {}
        for k, (T, dt) in enumerate(zip(p["t_flags"], pl["targets"])):
            ps = flag_pulses(T, dt, ds2=p["ds2"], half=p["half"], period=p["period"],
                             tr_outd=p["tr_outd"], tr=p["tr"], vdd=p["vdd"])
            for src in ("outd0", "outd1", "last"):
                name = f"vf{k}_{src}"
                v = ps[src]
                ng.cmd(f"alter @{name}[pulse] = [ " + " ".join(f"{x:.9e}" for x in v) + " ]")
                pulses[name] = list(v)
        rec["pulses"] = pulses
        echo(f"mismatch driver: z {pl['z'] * 1e12:.3f} ps at {t[-1] * 1e9:.3f} ns; flag cycles "
             "at fb-minus-ref targets " + ", ".join(f"{x * 1e12:.3f}" for x in pl["targets"])
             + f" ps (placement offset {pl['offset'] * 1e12:+.3f} ps)")
        ng.cmd("delete all")
        ng.cmd("resume")
    else:
        echo(f"mismatch driver: z {pl['z'] * 1e12:.3f} ps not settled between "
             + ", ".join(f"{x * 1e12:.3f}" for x in pl["dts_meas"]) + " ps: the run ends here")
    rec["t_end"] = float(ng.vec("time")[-1])
    ng.cmd(f"write {DRIVE_RAW}")
    return rec


if __name__ == "__main__":
    import os as _os
    import sys as _sys
    _sys.path.insert(0, _os.path.dirname(_os.path.dirname(_os.path.abspath(__file__))))
    from lib.ngshared import driver_main
    _sys.stdout.reconfigure(line_buffering=True)
    _sys.exit(driver_main(_sys.argv, drive, DRIVE_RESULT, "mismatch.py (driver)"))
