"""Move report of the doubled wire load: docs/wire-load-moves.md from two sign-off runs.

    .venv/bin/python tools/wire_moves.py BASE_RUN BASE_LOG WIRE_RUN WIRE_LOG [-o docs/wire-load-moves.md]
    .venv/bin/python tools/wire_moves.py OLD_RUN OLD_LOG NEW_RUN NEW_LOG --labels "before" "after" \
        --title "..." --no-plot -o docs/X-moves.md     (two runs at one load across a design change)

BASE_RUN / WIRE_RUN are signoff's run folders (build/signoff/rotrak-w0.15, .../rotrak-w0.30), each
with spec/values.csv, report.json and the osc bench's bands.log per corner. BASE_LOG / WIRE_LOG
are the runs' printed output (build/signoff-test.txt or -main.txt, build/signoff-wire.txt), whose
last line is signoff's verdict, each with a record beside it (the same name with .meta, written
by the Makefile: commit, start and end in UTC). Every input must be there and parse; a missing
one stops the script with an error (no row is left out in silence).

The report has, for every row, corner and mode of either run: the figure at each load, the move
(absolute and in % of the 0.15 fF figure), and whether each figure lies within the row's limit
in signoff/rotrak.limits.toml (a comparison for this report: signoff's verdict, in the runs'
last lines, is the sign-off). Then the oscillator's own moves, from each corner's bands.log: the
band the sequencer's rule picks for each target with its error, Kd, S and the steps to the bands
beside it, and the divider alone at its margin over the fastest count.
"""
from __future__ import annotations

import argparse
import csv
import datetime as dt
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "rotrak.limits.toml")
CORNERS = ("tt", "ss", "ss_cold", "ff")
sys.path.insert(0, os.path.join(ROOT, "docs"))
import results_table  # noqa: E402


class ReportError(Exception):
    pass


def read_values(run):
    """values.csv, and every figure of a row's runs from their command logs (results_table's
    logged_figures): signoff leaves a row out of values.csv when one of its runs gave no value."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise ReportError(f"missing {path}")
    out = {}
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows or set(rows[0]) < {"row", "where", "value", "unit"}:
        raise ReportError(f"{path}: not signoff's values table")
    for r in rows:
        try:
            v = float(r["value"]) if r["value"] != "" else None
        except ValueError as e:
            raise ReportError(f"{path}: value {r['value']!r} of {r['row']} at {r['where']}") from e
        out[(r["row"], r["where"])] = (v, r["unit"])
    with open(LIMITS, "rb") as f:
        lim = tomllib.load(f)
    units = {s["name"]: s.get("unit", "") for s in lim["spec"]}
    for r in results_table.logged_figures(Path(run) / "spec", lim):
        key = (r["row"], r["where"])
        if out.get(key, (None,))[0] is None:
            out[key] = (float(r["value"]), units[r["row"]])
    return out


def read_meta(log):
    """The run's verdict (its output's last line) and the Makefile's record beside it."""
    if not os.path.isfile(log):
        raise ReportError(f"missing {log}")
    lines = [ln.rstrip("\n") for ln in open(log, errors="replace") if ln.strip()]
    verdict = next((ln for ln in reversed(lines) if ln.startswith("SIGNOFF ")), None)
    if verdict is None:
        raise ReportError(f"{log}: no SIGNOFF line (the run did not end)")
    meta_path = os.path.splitext(log)[0] + ".meta"
    if not os.path.isfile(meta_path):
        raise ReportError(f"missing {meta_path} (the Makefile writes it beside the log)")
    meta = {}
    for ln in open(meta_path):
        if "=" in ln:
            k, v = ln.rstrip("\n").split("=", 1)
            meta[k.strip()] = v.strip()
    for k in ("commit", "start", "end"):
        if k not in meta:
            raise ReportError(f"{meta_path}: no {k}")
    t0 = dt.datetime.fromisoformat(meta["start"])
    t1 = dt.datetime.fromisoformat(meta["end"])
    meta["wall_min"] = (t1 - t0).total_seconds() / 60
    meta["verdict"] = verdict
    return meta


def limits():
    """The rows with their limits: the locked file's, then the project's own rows of
    signoff/rotrak.toml ([[spec]], e.g. model_kd)."""
    with open(LIMITS, "rb") as f:
        cfg = tomllib.load(f)
    with open(os.path.join(ROOT, "signoff", "rotrak.toml"), "rb") as f:
        own = tomllib.load(f)
    return {s["name"]: s for s in cfg.get("spec", []) + own.get("spec", [])}


def within(spec, v):
    if v is None:
        return "no figure"
    ok = ("min" not in spec or v >= spec["min"]) and ("max" not in spec or v <= spec["max"])
    return "within" if ok else "outside"


def fmt(v):
    return "-" if v is None else f"{v:.4g}"


BAND_RE = re.compile(
    r"target (?P<f>[\d.]+) GHz \(N (?P<n>\d+)\): band (?P<band>\d+), fmid (?P<fmid>[\d.]+) GHz "
    r"\(error (?P<err>[-+\d.]+) %\), step to band -?\d+ (?P<up>[\d.]+ %|-), from band -?\d+ "
    r"(?P<down>[\d.]+ %|-); S (?P<s>[-+\d.]+) /V, Kd\(flo\.\.fhi\) (?P<kd>[-+\d.]+) ps/V")
DIV_RE = re.compile(r"the divider alone at (?P<div>[\d.]+) GHz \((?P<m>[\d.]+) times it\): "
                    r"N 16 (?P<n16>divides|FAILS), N 24 (?P<n24>divides|FAILS)")


def read_bands(run, corner):
    path = os.path.join(run, "spec", "osc", corner, "bands.log")
    if not os.path.isfile(path):
        raise ReportError(f"missing {path}")
    txt = open(path).read()
    targets = {m["n"]: m.groupdict() for m in BAND_RE.finditer(txt)}
    if set(targets) != {"16", "24"}:
        raise ReportError(f"{path}: target lines for N = 16 and 24 not both found")
    d = DIV_RE.search(txt)
    if d is None:
        raise ReportError(f"{path}: no divider line")
    fails = [n for n in ("16", "24") if d[f"n{n}"] == "FAILS"]
    return targets, (float(d["div"]), "both N divide" if not fails else
                     " and ".join(f"N {n}" for n in fails) + " FAILS", float(d["m"]))


TABLE_RE = re.compile(r"^\s*(\d+)((?:\s+-?[\d.]+){9})\s*$", re.M)


def read_table(run, corner):
    """The osc bench's band table: code -> (end_lo, c_lo, flo, fmid, fhi, c_hi, end_hi) in GHz."""
    path = os.path.join(run, "spec", "osc", corner, "bands.log")
    rows = {int(m[1]): [float(x) for x in m[2].split()][:7] for m in TABLE_RE.finditer(open(path).read())}
    if sorted(rows) != list(range(32)):
        raise ReportError(f"{path}: band table has codes {sorted(rows)}, not 0 to 31")
    return rows


def plot(base, wire, out_png):
    """Tuning curves at both loads at the corners that bound the bands: ss_cold (the top, 6.0 GHz)
    and ff (the bottom, 4.0 GHz): each band's frequency at the filter's forced flo, fmid, fhi."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for ax, c in zip(axes, ("ss_cold", "ff")):
        for run, style, load in ((base, "-", "0.15 fF"), (wire, "--", "0.30 fF")):
            t = read_table(run, c)
            codes = sorted(t)
            for i, (lev, col) in enumerate((("flo", "C0"), ("fmid", "C1"), ("fhi", "C2"))):
                ax.plot(codes, [t[k][2 + i] for k in codes], style, color=col, lw=1,
                        label=f"{lev}, {load}")
        for f in (4.0, 6.0):
            ax.axhline(f, color="k", lw=0.6, ls=":")
        ax.set_title(f"{c}: bands at the forced control levels")
        ax.set_xlabel("band code")
        ax.set_ylabel("GHz")
        ax.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)


def move(a, b):
    if a is None or b is None:
        return "-", "-"
    d = b - a
    pct = f"{100 * d / abs(a):+.1f} %" if a != 0 else "-"
    return f"{d:+.4g}", pct


def report(base, base_log, wire, wire_log, labels=("0.15 fF", "0.30 fF"), title=None):
    """The report text. labels: the two runs' column names (default the two loads); title: the
    heading (default the wire-load one); with labels other than the loads the runs are two
    commits at one load, and the report compares a design change."""
    va, vb = read_values(base), read_values(wire)
    ma, mb = read_meta(base_log), read_meta(wire_log)
    specs = limits()
    la, lb = labels
    loads = tuple(labels) == ("0.15 fF", "0.30 fF")
    out = ["<!-- Generated by tools/wire_moves.py from two sign-off runs' spec/values.csv and the "
           "osc bench's bands.log; do not edit by hand: "
           + ("run `make moves`. -->" if loads else "its command is in the text below. -->"),
           "# " + (title or "Wire-load moves: every row at 0.15 fF and at 0.30 fF"), ""]
    if ma["commit"] != mb["commit"] and loads:
        out += [f"**The two runs are of different commits** ({ma['commit']} and {mb['commit']}): "
                "the moves below mix a design change with the load.", ""]
    out += [f"| run | {'load' if loads else 'run'} | commit | tracked files changed | start (UTC) | wall time | verdict |",
            "|---|---|---|---|---|---|---|"]
    for m, load, log in ((ma, la, base_log), (mb, lb, wire_log)):
        out.append(f"| {os.path.basename(log)} | {load} | {m['commit'][:12]} | {m.get('dirty', '?')} | "
                   f"{m['start']} | {m['wall_min']:.1f} min | {m['verdict']} |")
    out += ["", "Within: the figure lies within the row's limit (signoff/rotrak.limits.toml); this "
            "column is this report's comparison, and only the runs' verdicts above are signoff's.",
            "", f"| row | where | unit | {la} | {lb} | move | move % | {la} | {lb} |",
            "|---|---|---|---|---|---|---|---|---|"]
    order = list(specs)
    def where_key(w):
        c, _, at = w.partition(" ")
        return (CORNERS.index(c) if c in CORNERS else len(CORNERS), c, at)
    # every row, corner and mode: a row measured at more than one corner is listed at every
    # corner (and mode) that its limits name, so a run that gave no figure there shows as such;
    # a row with no figure in either run gets one line
    found = set(va) | set(vb)
    for name, spec in specs.items():
        wheres = {w for r, w in found if r == name}
        if not wheres:
            found.add((name, "(no run)"))
            continue
        if len({w.split()[0] for w in wheres}) > 1:
            nd = spec.get("at", {}).get("ndiv")
            modes = [f" ndiv={n}" for n in (nd if isinstance(nd, list) else [nd])] if nd else [""]
            found |= {(name, c + m) for c in spec.get("corners", CORNERS) for m in modes}
    keys = sorted(found,
                  key=lambda k: (order.index(k[0]) if k[0] in order else len(order), where_key(k[1])))
    for row, where in keys:
        if row not in specs:
            raise ReportError(f"row {row} is in a values table but not in the limits")
        a, ua = va.get((row, where), (None, ""))
        b, ub = vb.get((row, where), (None, ""))
        d, p = move(a, b)
        out.append(f"| {row} | {where} | {ua or ub or specs[row].get('unit', '')} | {fmt(a)} | {fmt(b)} | {d} | {p} | "
                   f"{within(specs[row], a)} | {within(specs[row], b)} |")
    out += ["", "## The oscillator's own moves (osc bench, bands.log)", "",
            "Band: the sequencer's rule (the slowest band whose count at the filter's forced mid is "
            "at least 85); error: its frequency at fmid against the target; steps to the next "
            "slower / from the next faster band at fmid (- where there is none).", "",
            f"| corner | N | band {la} / {lb} | error % | Kd ps/V (move %) | "
            "S /V | step to slower % | step from faster % |", "|---|---|---|---|---|---|---|---|"]
    divs = []
    for c in CORNERS:
        ta, da = read_bands(base, c)
        tb, db = read_bands(wire, c)
        divs.append((c, da, db))
        for n in ("16", "24"):
            a, b = ta[n], tb[n]
            kd = move(float(a["kd"]), float(b["kd"]))[1]
            out.append(f"| {c} | {n} | {a['band']} / {b['band']} | {a['err']} / {b['err']} | "
                       f"{a['kd']} / {b['kd']} ({kd}) | {a['s']} / {b['s']} | {a['up']} / {b['up']} | "
                       f"{a['down']} / {b['down']} |".replace(" %", ""))
    out += ["", "| corner | the divider alone at its margin times the fastest count, GHz, "
            f"{la} / {lb} |", "|---|---|"]
    out += [f"| {c} | {a[0]:.3f} ({a[2]:.2f} x, {a[1]}) / {b[0]:.3f} ({b[2]:.2f} x, {b[1]}) |"
            for c, a, b in divs]
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("base_run")
    ap.add_argument("base_log")
    ap.add_argument("wire_run")
    ap.add_argument("wire_log")
    ap.add_argument("-o", "--out", default=os.path.join(ROOT, "docs", "wire-load-moves.md"))
    ap.add_argument("--plot", default=os.path.join(ROOT, "docs", "plots", "tuning_wire.png"),
                    help="the tuning curves at both loads, ss_cold and ff")
    ap.add_argument("--no-plot", action="store_true", help="write the report only")
    ap.add_argument("--labels", nargs=2, default=("0.15 fF", "0.30 fF"),
                    help="the two runs' column names (default the two loads)")
    ap.add_argument("--title", default=None, help="the report's heading")
    a = ap.parse_args(argv)
    try:
        text = report(a.base_run, a.base_log, a.wire_run, a.wire_log, tuple(a.labels), a.title)
        if not a.no_plot:
            plot(a.base_run, a.wire_run, a.plot)
    except ReportError as e:
        print(f"wire_moves: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(text)
    print(f"wrote {a.out}" + ("" if a.no_plot else f" and {a.plot}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
