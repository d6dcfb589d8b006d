"""Split of the hand-back's first-period excess F by block: a design aid around benches/handback.py.

The hand-back bench (benches/handback.py, docstring) finds the band and the control at which the
injected ring's mean e_k is near zero and reads the hand-back pattern (the mean output period by
position in the reference cycle; F = position 0, the first period after the injected edge). This
script runs that bench's injected run (Bench.injected: pull-in, settling, two measured cycles at
the fine step, the slow part) at a band and control given on the command line, once with every
wire load at the low value, once with all at the high value, and once for each block group with
only that group's wire loads (the {cwire} of its subcircuits and the deck's wire loads on its
nets) at the high value:

    .venv/bin/python benches/blocks/handback_split.py --header H --cells C --ndiv N --band B
        --vctrl V --out DIR [--lo 0.15f] [--hi 0.30f] [--groups all,ring,...]

H: a corner header as signoff writes it (its .param cwire is replaced); C: the cells netlist of a
hand-back run folder (cells.spice); the ring is circuits/ring.sp of this tree. SPICE_USERINIT_DIR
must name a folder whose .spiceinit loads the BSIM-CMG osdi (the spice/ folder of a signoff run).
Groups: ring (ring.sp, inj_mux, starved_inv, cap_bank; nets out, fb), sel_gate (the subcircuit;
nets sel, selm, last), pfd (the subcircuit; nets up, upb, dn, dnb), refbuf (the subcircuit; net
ref), divider, outbuf. The control is held at V in every run, so each group's move of F is read at
one control (its e_k move is printed beside it): a measure of F only for groups that barely move
the ring's frequency (at ss, band 0, every load at 0.15 fF at the 0.30 fF run's control left the
ring waiting 301 ps for each reference). Prints `handback_split.GROUP e_ps .. first_ps ..
second_ps .. injected_ps .. pp_ps ..` per run. Not a sign-off bench: no row reads it. Exits
non-zero when a run fails (the bench's checks).
"""
import os
import re
import shutil
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import handback as hb  # noqa: E402
from lib import handback as hbl  # noqa: E402
from lib import spice  # noqa: E402

GROUPS = {
    "ring": (("inj_mux", "starved_inv", "cap_bank", "ring"), ("out", "fb")),
    "sel_gate": (("sel_gate",), ("sel", "selm", "last")),
    "pfd": (("pfd",), ("up", "upb", "dn", "dnb")),
    "refbuf": (("refbuf",), ("ref",)),
    "divider": (("divider",), ()),
    "outbuf": (("outbuf",), ()),
}


def load_subckts(text, names):
    """text with {cwire} replaced by {cwire_hi} inside the .subckt blocks named in names."""
    out, cur = [], None
    for ln in text.splitlines(keepends=True):
        m = re.match(r"\s*\.subckt\s+(\S+)", ln, re.I)
        if m:
            cur = m.group(1).lower()
        if cur in names:
            ln = ln.replace("{cwire}", "{cwire_hi}")
        if re.match(r"\s*\.ends", ln, re.I):
            cur = None
        out.append(ln)
    return "".join(out)


def main():
    a = sys.argv[1:]

    def opt(name, default=None):
        if name in a:
            return a[a.index(name) + 1]
        if default is None:
            raise SystemExit(f"handback_split: {name} is required")
        return default

    header, cells, out = opt("--header"), opt("--cells"), opt("--out")
    ndiv, band, vctrl = int(opt("--ndiv")), int(opt("--band")), float(opt("--vctrl"))
    lo, hi = opt("--lo", "0.15f"), opt("--hi", "0.30f")
    groups = opt("--groups", "lo,all," + ",".join(GROUPS)).split(",")
    for g in groups:
        if g not in GROUPS and g not in ("lo", "all"):
            raise SystemExit(f"handback_split: unknown group {g}")
    htext = open(header).read()
    if not re.search(r"^\.param cwire=", htext, re.M):
        raise SystemExit("handback_split: the header has no .param cwire")
    vdd = float(re.search(r"^\.param vdd=([0-9.eE+-]+)", htext, re.M).group(1))
    ctext = open(cells).read()
    rtext = open(os.path.join(ROOT, "circuits", "ring.sp")).read()
    if os.path.isdir(out):
        shutil.rmtree(out)
    os.makedirs(out)
    logf = open(os.path.join(out, "split.txt"), "w")

    def log(msg):
        print(msg)
        logf.write(msg + "\n")
        logf.flush()

    deck0 = hb.deck
    for g in groups:
        work = os.path.join(out, g)
        os.makedirs(work)
        base = hi if g == "all" else lo
        subs, nets = GROUPS.get(g, ((), ()))
        h = re.sub(r"^\.param cwire=.*$", f".param cwire={base}\n.param cwire_hi={hi}", htext,
                   flags=re.M)
        hp, cp, rp = (os.path.join(work, n) for n in ("header.spice", "cells.spice", "ring.sp"))
        open(hp, "w").write(h)
        open(cp, "w").write(load_subckts(ctext, subs))
        open(rp, "w").write(load_subckts(rtext, subs))
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = hp, cp
        hb.RING = rp

        def deck(*args, _nets=nets, **kw):
            txt = deck0(*args, **kw)
            for n in _nets:
                old = f"Cw_{n} {n} 0 {{cwire}}\n"
                if old not in txt:
                    raise spice.SimError(f"deck has no wire load on {n}")
                txt = txt.replace(old, f"Cw_{n} {n} 0 {{cwire_hi}}\n")
            return txt

        hb.deck = deck
        b = hb.Bench(work, ndiv, vdd, log)
        v_fast = vctrl + float(opt("--dv-fast", "0.006"))
        v_slow = vctrl - float(opt("--dv-slow", "0.003"))
        d, tm = b.injected(f"inj_{g}", band, v_fast, vctrl, v_slow)
        t_out, _t_ref, cyc = b.cycles(d)
        kf = hb.window(cyc, tm["t_m0"], tm["t_m1"])
        if kf.size != hb.MEAS_CYCLES or np.any(cyc.count[kf] != ndiv):
            raise spice.SimError(f"{g}: {kf.size} measured cycles, counts {cyc.count[kf]}")
        pp, pat, m = hbl.pattern_pp(t_out, cyc, (tm["t_m0"], tm["t_m1"] + 0.5 * hb.TREF))
        e = float(np.mean(cyc.e[kf]))
        log(f"handback_split.{g} e_ps {e * 1e12:+.3f} first_ps {pat[0] * 1e12:+.3f} second_ps "
            f"{pat[1] * 1e12:+.3f} injected_ps {pat[-1] * 1e12:+.3f} pp_ps {pp * 1e12:.3f} "
            f"e_cycles {' '.join(f'{x * 1e12:+.2f}' for x in cyc.e[kf])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as ex:
        print(f"handback_split failed: {ex}", file=sys.stderr)
        sys.exit(1)
