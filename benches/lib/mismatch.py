"""Mismatch helpers for rotrak's mismatch bench (benches/mismatch.py).

* mismatch_netlist: a copy of a netlist of .subckt blocks in which every transistor line (instance
  name starting with N, the BSIM-CMG devices of the kit) gets `delvtrand` drawn from a normal
  distribution of sigma 20 mV / sqrt(nfin) (the specification's mismatch), from a fixed seed
  (numpy default_rng). Blocks that a deck instantiates more than once can be copied under new
  names (NAME_m1, NAME_m2, ...), each copy with its own draws.
* zero_crossing: where a straight line through two points crosses zero.
* interp: the value at x of the line through two points.
* figure: |mean| + 3 sigma (sample standard deviation) of the per-seed values.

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
