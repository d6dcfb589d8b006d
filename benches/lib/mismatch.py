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

Every function raises MismatchError on unusable input; none returns a silent default.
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
