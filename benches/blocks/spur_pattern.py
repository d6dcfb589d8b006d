"""Spur of a hand-back pattern: a design aid for the static phase against the hand-back residue.

Builds an ideal clock (rail-to-rail, 5 ps linear edges) whose output periods repeat one reference
cycle's pattern, and measures its reference spur with the loop bench's own measure
(benches/lib/lockmeas.spur_dbc, 16 cycles), both in benches/lib/spurpattern.py (which the mismatch
bench uses for each seed's spur). The pattern is the one a locked loop shows with:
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
from lib import spurpattern  # noqa: E402


def spur(pattern_ps):
    """The spur (dBc) of a pattern in ps (benches/lib/spurpattern.py, spur)."""
    return spurpattern.spur([p * 1e-12 for p in pattern_ps])


def pattern(n, f_ps, e_ps):
    """The pattern of F and e (ps; benches/lib/spurpattern.py, pattern)."""
    return spurpattern.pattern(n, f_ps, e_ps)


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
