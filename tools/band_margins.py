#!/usr/bin/env python3
"""The band search's rule against the temperature range, from the oscillator bench's band tables
at the two ends of 0 to 105 C (a design study; no row reads it).

    signoff sim signoff/rotrak.toml osc --corner C --at temp=T --out build/osc-C-T   (C tt, ss,
        ff; T 0, 105)
    .venv/bin/python tools/band_margins.py build/osc-{tt,ss,ff}-{0,105}

Each folder holds one run's bands.log (benches/osc.py: every band's frequency at the seven control
points end_lo, c_lo, flo, fmid, fhi, c_hi, end_hi). For each process and supply corner, mode (4.0
GHz at N = 16, 6.0 GHz at N = 24) and calibration temperature, a rule picks the band from the
table at that temperature, with every count read one low, as it is and one high (the window's
phase against div moves a count by one), and the band is judged at both temperatures:
- hi: the reach above the lock at the run temperature, 100 (f(c_hi) / f_target - 1): the loop's
  control tops at the pump's compliance c_hi (both currents within 10 %);
- lo: the reach below it, 100 (1 - f(c_lo) / f_target);
- cal_lo, cal_hi: at the calibration temperature, 100 (1 - f(flo) / f_target) and 100 (f(fhi) /
  f_target - 1): the Kd counts must bracket 80 (else cal_fail), and hold the lock between the
  forced levels;
- start: at the run temperature, 100 (f(fmid) / f_target - 1): the ring's error at the preset,
  negative where it starts slow, on the select window's slow side.
It prints the least of each over all cases for each rule, with the case that gives it. Rules:
mid>=K, the slowest band whose count at fmid is at least K (81: the rule before the issue "Codes
calibrated at 0 C lose lock when the die heats to 105 C"), and flo<=K, the fastest band whose count
at flo is at most K (78: rtl/rotrak_seq.sv, KEEP_LO). Exits 1 when a folder has no bands.log or a
table is short of 32 bands.
"""
import glob
import os
import re
import sys

POINTS = ("end_lo", "c_lo", "flo", "fmid", "fhi", "c_hi", "end_hi")
TARGETS = ((16, 4e9), (24, 6e9))
ROW = re.compile(r"^\s*(\d+)" + r"\s+([\d.]+)" * len(POINTS) + r"\s")


def load(folder):
    """{code: {point: Hz}} from the bands.log under folder, and its corner line."""
    logs = glob.glob(os.path.join(folder, "**", "bands.log"), recursive=True)
    if len(logs) != 1:
        raise SystemExit(f"{folder}: {len(logs)} bands.log files, not one")
    tab, head = {}, None
    for line in open(logs[0]):
        if line.startswith("osc band table"):
            head = line.strip()
        m = ROW.match(line)
        if m:
            tab[int(m.group(1))] = {p: 1e9 * float(m.group(i + 2)) for i, p in enumerate(POINTS)}
    if sorted(tab) != list(range(32)) or head is None:
        raise SystemExit(f"{logs[0]}: not a table of 32 bands")
    return tab, head


def count(f, ndiv):
    return f * 80 * 4e-9 / ndiv


def rule_mid(tab, ndiv, k, off):
    ok = [b for b in tab if count(tab[b]["fmid"], ndiv) + off >= k]
    return max(ok) if ok else 0


def rule_lo(tab, ndiv, k, off):
    ok = [b for b in tab if count(tab[b]["flo"], ndiv) + off <= k]
    return min(ok) if ok else 31


def margins(tables, rule):
    """The least of each figure (module docstring) over every case: {name: (value, case)}."""
    worst = {}
    for corner in sorted({c for c, _ in tables}):
        for ndiv, f0 in TARGETS:
            for t_cal in (0, 105):
                for t_run in (0, 105):
                    for off in (-1, 0, 1):
                        b = rule(tables[(corner, t_cal)], ndiv, off)
                        cal, run = tables[(corner, t_cal)][b], tables[(corner, t_run)][b]
                        case = f"{corner} N={ndiv} cal {t_cal} C run {t_run} C count {off:+d} band {b}"
                        for name, v in (("hi", 100 * (run["c_hi"] / f0 - 1)),
                                        ("lo", 100 * (1 - run["c_lo"] / f0)),
                                        ("cal_lo", 100 * (1 - cal["flo"] / f0)),
                                        ("cal_hi", 100 * (cal["fhi"] / f0 - 1)),
                                        ("start", 100 * (run["fmid"] / f0 - 1))):
                            if name not in worst or v < worst[name][0]:
                                worst[name] = (v, case)
    return worst


def main(argv):
    tables = {}
    for folder in argv:
        tab, head = load(folder)
        m = re.search(r"corner (\w+)", head)
        t = re.search(r"temp[_=]([\d.]+)", os.path.abspath(glob.glob(os.path.join(
            folder, "**", "bands.log"), recursive=True)[0]))
        if not m or not t:
            raise SystemExit(f"{folder}: no corner or temperature in the run's names")
        tables[(m.group(1), int(float(t.group(1))))] = tab
    corners = {c for c, _ in tables}
    missing = [(c, t) for c in corners for t in (0, 105) if (c, t) not in tables]
    if missing:
        raise SystemExit(f"no table for {missing}")
    rules = ([(f"mid>={k}", lambda tab, n, o, k=k: rule_mid(tab, n, k, o)) for k in (81, 83, 84, 85, 86)]
             + [(f"flo<={k}", lambda tab, n, o, k=k: rule_lo(tab, n, k, o)) for k in (75, 76, 77, 78, 79)])
    for name, rule in rules:
        w = margins(tables, rule)
        print(f"{name}: " + "; ".join(f"{k} {v:+.1f} % ({case})" for k, (v, case) in w.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
