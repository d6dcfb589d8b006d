"""Spur of a hand-back pattern: a design aid for the static phase against the hand-back residue.

Builds an ideal clock (rail-to-rail, 5 ps linear edges) whose output periods repeat one reference
cycle's pattern, and measures its reference spur with the loop bench's own measure
(benches/lib/lockmeas.spur_dbc, 16 cycles). The pattern is the one a locked loop shows with:
  F  the first period after the injected edge longer by F ps (the hand-back residue),
  e  the static phase error e_k (specification: the mean of the N - 1 periods without the injected
     edge minus the injected period), the injected edge e ps early against the ring's own edge,
and every other period equal: then the N - 2 middle periods deviate by m = (e - F) / (N - 1) and
the injected one by m - e (the deviations add up to zero). e = 0 and F = 0 give no spur.

Run: .venv/bin/python benches/blocks/spur_pattern.py [--pattern P0,P1,...] (ps, position 0 first
after the injected edge; N from its length, f_out = N x 250 MHz). Without --pattern it prints a
table over F and e for N = 16 and 24, and the e window where the spur is at or below -30 dBc.
No simulation: numbers only.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lib import lockmeas  # noqa: E402

TREF = 4e-9
EDGE = 5e-12
CYCLES = 16


def clock(pattern_ps, n):
    """Edge times of CYCLES + 2 reference cycles of the pattern; returns (t, v, t_ref)."""
    t_out = TREF / n
    dev = np.asarray(pattern_ps, dtype=float) * 1e-12
    dev = dev - dev.mean()
    periods = np.tile(t_out + dev, CYCLES + 2)
    rise = np.concatenate([[0.0], np.cumsum(periods)])
    t, v = [], []
    for k in range(rise.size - 1):
        r, p = rise[k], rise[k + 1] - rise[k]
        f = r + p / 2
        t += [r - EDGE / 2, r + EDGE / 2, f - EDGE / 2, f + EDGE / 2]
        v += [0.0, 1.0, 1.0, 0.0]
    # the reference edge a fixed time before each injected edge (position 0 follows it)
    t_ref = rise[::n] + 0.3 * t_out
    return np.array(t), np.array(v), t_ref


def spur(pattern_ps):
    n = len(pattern_ps)
    t, v, t_ref = clock(pattern_ps, n)
    return lockmeas.spur_dbc(t, v, t_ref, n, t_ref[1], n_cycles=CYCLES)["spur_dbc"]


def pattern(n, f_ps, e_ps):
    m = (e_ps - f_ps) / (n - 1)
    return [f_ps] + [m] * (n - 2) + [m - e_ps]


def main():
    args = sys.argv[1:]
    if args[:1] == ["--pattern"] and len(args) == 2:
        p = [float(x) for x in args[1].split(",")]
        print(f"spur_dbc = {spur(p):.2f}")
        return 0
    if args:
        print("usage: spur_pattern.py [--pattern P0,P1,...]", file=sys.stderr)
        return 2
    es = np.round(np.arange(-6.0, 12.01, 0.25), 2)
    for n in (16, 24):
        for f in (2.0, 3.0, 4.0, 5.0):
            s = [spur(pattern(n, f, e)) for e in es]
            ok = [e for e, x in zip(es, s) if x <= -30.0]
            row = " ".join(f"{e:+.0f}:{x:.1f}" for e, x in zip(es, s) if e == int(e) and e % 2 == 0)
            win = f"{min(ok):+.2f} .. {max(ok):+.2f}" if ok else "none"
            print(f"N {n} F {f:.1f} ps: spur by e  {row}")
            print(f"N {n} F {f:.1f} ps: e window for <= -30 dBc: {win} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
