#!/usr/bin/env python3
"""Writes rotrak's datasheet (docs/datasheet.md) from sign-off runs, signoff/rotrak.toml and the
register map's source.

    python3 tools/datasheet.py --run LABEL=RUN_FOLDER [--run LABEL=RUN_FOLDER ...]
                               --text "LABEL=command, date, commit" (one for every run)
                               [--out docs/datasheet.md]

RUN_FOLDER is a whole sign-off run's folder, build/signoff/rotrak-wX (X the wire load in fF, read
from the folder's name): report.json, spec/values.csv and spec/BENCH/WHERE/command.log (WHERE =
CORNER or CORNER_ndiv_N; a `signoff sim --at ndiv=N` folder is CORNER_ndiv_N.0, and either is
read). The first --run is the CI run (rotrak-w0.15): the start-up steps, the flow and the faults
are its own; make wire's rotrak-w0.30 may follow. Each run is a column of the figures' table. A
LABEL=VALUE argument splits at the first "=" for --text and at the last one otherwise.

What each section reads:
  what it is        the specification's first paragraph (../shared/specification.md)
  pins              circuits/rotrak_core.sp's .subckt line and port notes; rtl/rotrak_ctrl.sv's ports
  conditions        signoff/rotrak.limits.toml's corners; each run's wire load
  register map      docs/regmap.toml (tools/regmap.py)
  modes             the specification's "3. Modes" table; each run's model CORNER_ndiv_N command
                    log (band, pump_code, trim_code: the codes the logic stored in its cold start)
                    and loop CORNER_ndiv_N command log (preset_band, preset_code, rtrim_code: the
                    preset the loop bench's own calibration found for the transistor loop)
  start-up timing   the CI run's model CORNER_ndiv_N command logs: the cold start's steps
                    (benches/model.py's STARTUP_STEPS, whose names are read from that file),
                    lock_time_us and release_to_lock_ns; the steps must add up to lock_time_us
                    within STEP_SUM_NS or this raises. values.csv holds only the rows' figures,
                    so these are read as docs/results_table.py reads a row that values.csv left
                    out: the log's "name = number" lines. Then each run's mode-change run's
                    sequence lines (model CORNER)
  figures           every [[spec]] row of the limits at its modes and corners: spec/values.csv,
                    and the command logs where values.csv left a row out (docs/results_table.py);
                    the flow's rows too (the flow bench prints them like any bench)
  noise budget      the model run at tt, N = 24: its "noise budget: jitter ..." line
  plots             docs/plots/*.png
  flow              the CI run's flow bench folder, spec/flow/WHERE/flow_report.json (keys
                    FLOW_KEYS; WHERE the one corner that the limits' flow rows name: signoff names
                    the folder of a no_corners bench tt); flow/config.mk's PLATFORM, DESIGN_NAME;
                    flow/rotrak_ctrl.sdc's set_timing_derate lines; docs/plots/flow_layout.png
  faults            signoff/rotrak.toml's [[fault]] entries; the CI run's report.json, its check
                    "faults" (status, items, notes)
A missing input, or a line the parser expects and cannot read, raises DatasheetError; a figure
that a run did not print is '-' with the reason (no run folder, or no such line in its log).
"""
import argparse
import ast
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "docs"))
sys.path.insert(0, str(ROOT / "tools"))
import regmap  # noqa: E402
import results_table  # noqa: E402

# where a row's figure comes from, by the bench that prints it (the specification, "Benches and
# checks": every figure says whether it comes from the model, the schematic or a layout)
SOURCE = {"loop": "schematic", "osc": "schematic", "filter": "schematic", "mismatch": "schematic",
          "model": "model", "logic": "logic bench (RTL)", "flow": "flow (routed logic)"}
# the flow bench's report (flow/report.py's docstring): key -> (what, unit, integer)
FLOW_KEYS = {"setup_slack_ps": ("worst setup slack, slow library corner (row flow_setup)", "ps", False),
             "hold_slack_ps": ("worst hold slack, fast library corner (row flow_hold)", "ps", False),
             "setup_slack_fast_ps": ("worst setup slack, fast library corner", "ps", False),
             "hold_slack_slow_ps": ("worst hold slack, slow library corner", "ps", False),
             "drc_router": ("detailed router's violations after its last pass", "markers", True),
             "antenna_violations": ("router's antenna check: violating nets plus pins", "", True),
             "drc_violations": ("their sum (row flow_drc)", "markers", True),
             "cells": ("standard cells", "", True),
             "area_um2": ("cell area", "um^2", False),
             "utilisation_pct": ("core utilisation", "%", False),
             "flip_flops": ("flip-flops", "", True),
             "flow_minutes": ("the flow run's time", "min", False)}
# what each of the cold start's steps holds: the sequencer's states ("rotrak logic: register map,
# sequencer and start-up timing", section "Start-up timing"); its keys must be benches/model.py's
# STARTUP_STEPS names, in their order
STEP_TEXT = {"startup_write_ns": "reset release, bus write, IDLE",
             "startup_bias_ns": "BIAS",
             "startup_trim_ns": "TRIM (the RC trim)",
             "startup_band_ns": "BAND (the band search)",
             "startup_kd_ns": "KDLO and KDHI",
             "startup_calc_ns": "CALC and PRESET",
             "startup_lock_ns": "release to the lock flag"}
# the steps tile the cold start (each starts at the edge that ends the one before it) and are
# printed to 6 digits like lock_time_us (0.01 ns at 3.7 us): their sum must meet it this closely
STEP_SUM_NS = 0.1
GENERATED = ("<!-- generated by tools/datasheet.py from the runs named below; do not edit by hand -->")


class DatasheetError(Exception):
    pass


def need(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"missing input: {path}")
    return path


def fig(v):
    return f"{float(v):.4g}"


def label_value(arg, first=False):
    if "=" not in arg:
        raise DatasheetError(f"argument {arg!r}: not LABEL=VALUE")
    a, b = arg.split("=", 1) if first else arg.rsplit("=", 1)
    if not a or not b:
        raise DatasheetError(f"argument {arg!r}: empty label or value")
    return a, b


# ------------------------------------------------------------------------------- a run's folder
class Run:
    """One sign-off run: label, folder, wire load (fF, from the folder's name), text, and its
    values.csv rows with the command logs' figures for the rows values.csv leaves out."""

    def __init__(self, label, folder, text, limits):
        self.label, self.folder, self.text = label, Path(folder), text
        m = re.fullmatch(r".*-w([0-9.]+)", self.folder.resolve().name)
        if not m:
            raise DatasheetError(f"run folder {folder}: its name gives no wire load (-wX)")
        self.wire_ff = m.group(1)
        self.spec = need(self.folder / "spec")
        values = need(self.spec / "values.csv")
        with open(values, newline="") as fh:
            head = next(csv.reader(fh), None)
        if head is None or not {"row", "where", "value"} <= set(head):
            raise DatasheetError(f"{values}: no row,where,value header")
        # the logs first, values.csv after it, so that values.csv's figure stands where both have one
        self.cells = results_table.read_cells([self.spec, values], "aa", limits)

    def where(self, bench, corner, n=None):
        """The folder name of BENCH's run at CORNER (and N): CORNER_ndiv_N in a `signoff run`,
        CORNER_ndiv_N.0 in a `signoff sim --at ndiv=N`; the first if the run has neither, and
        both at once raises."""
        if n is None:
            return corner
        names = [f"{corner}_ndiv_{n}", f"{corner}_ndiv_{n}.0"]
        have = [w for w in names if (self.spec / bench / w).is_dir()]
        if len(have) > 1:
            raise DatasheetError(f"{self.label}: both {bench}/{have[0]} and {bench}/{have[1]}")
        return have[0] if have else names[0]

    def report(self):
        """The run's report.json (signoff's), as a dict."""
        path = need(self.folder / "report.json")
        try:
            d = json.loads(path.read_text())
        except json.JSONDecodeError as e:
            raise DatasheetError(f"{path}: not JSON ({e})")
        if not isinstance(d, dict) or not isinstance(d.get("checks"), dict):
            raise DatasheetError(f"{path}: no checks")
        return d

    def log(self, bench, where):
        """command.log's lines of spec/BENCH/WHERE, or None if the run has no such folder."""
        d = self.spec / bench / where
        if not d.is_dir():
            return None
        return need(d / "command.log").read_text(errors="replace").splitlines()

    def figures(self, bench, where):
        lines = self.log(bench, where)
        if lines is None:
            return None
        out = {}
        for ln in lines:
            m = re.fullmatch(r"(\w+) = ([-+0-9.eE]+|nan|inf)", ln.strip())
            if m:
                out[m.group(1)] = float(m.group(2))
        return out


def why_missing(run, bench, where, name):
    d = run.spec / bench / where
    if not d.is_dir():
        return f"no {bench} run at {where} in {run.label}"
    return f"{run.label}'s {bench} run at {where} printed no {name}"


# ------------------------------------------------------------------------------- sections
def section_ip(spec_text):
    lines = spec_text.splitlines()
    if not lines or lines[0].strip() != "# rotrak specification":
        raise DatasheetError("specification: first line is not '# rotrak specification'")
    para, started = [], False
    for ln in lines[1:]:
        if ln.strip():
            started = True
            para.append(ln.strip())
        elif started:
            break
    if not para:
        raise DatasheetError("specification: no first paragraph")
    return ["## What it is", "", " ".join(para) + " (the specification's own words)", ""]


def core_ports(sp_text):
    """The .subckt rotrak_core line's ports (SPICE order) and the header's port notes."""
    lines = sp_text.splitlines()
    for i, ln in enumerate(lines):
        if ln.lower().startswith(".subckt rotrak_core "):
            words = ln.split()[2:]
            for nxt in lines[i + 1:]:
                if not nxt.startswith("+"):
                    break
                words += nxt[1:].split()
            break
    else:
        raise DatasheetError("circuits/rotrak_core.sp: no .subckt rotrak_core line")
    # the header's port notes: "*   NAME[, NAME] : text", continued on deeper-indented lines
    notes, last = [], None
    for ln in lines:
        m = re.match(r"\*(\s+)([\w.]+(?:\s*,\s*[\w.]+)*)\s+:\s+(.*)", ln)
        if m and "Ports" not in ln:
            notes.append([m.group(2), m.group(3).strip()])
            last = len(m.group(1))
            continue
        c = re.match(r"\*(\s+)(\S.*)", ln)
        if last is not None and c and len(c.group(1)) > last + 2:
            notes[-1][1] += " " + c.group(2).strip()
        else:
            last = None
    return words, [tuple(n) for n in notes]


def logic_ports(sv_text):
    """rtl/rotrak_ctrl.sv's ports: [(name, direction, width, note)]."""
    m = re.search(r"module\s+rotrak_ctrl\s*\((.*?)\);", sv_text, re.S)
    if not m:
        raise DatasheetError("rtl/rotrak_ctrl.sv: no 'module rotrak_ctrl (...);' port list")
    out = []
    for ln in m.group(1).splitlines():
        code, _, note = ln.partition("//")
        if not code.strip():
            continue
        p = re.fullmatch(r"\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*([\w\s,]+?)\s*,?\s*", code)
        if not p:
            raise DatasheetError(f"rtl/rotrak_ctrl.sv: port line not recognised: {ln.strip()}")
        w = int(p.group(2)) - int(p.group(3)) + 1 if p.group(2) else 1
        for name in p.group(4).split(","):
            out.append((name.strip(), p.group(1), w, note.strip()))
    return out


def section_pins(sp_text, sv_text):
    words, notes = core_ports(sp_text)
    out = ["## Pins", "", "Analog core (`rotrak_core`, SPICE order): " + " ".join(f"`{w}`" for w in words) + ".", ""]
    out += [f"- `{n}`: {t}" for n, t in notes]
    out += ["", "Logic top (`rotrak_ctrl`):", "", "| port | direction | bits | note |", "|---|---|---|---|"]
    out += [f"| `{n}` | {d} | {w} | {t} |" for n, d, w, t in logic_ports(sv_text)]
    return out + [""]


def section_conditions(limits, runs):
    corners = limits.get("corner")
    if not corners:
        raise DatasheetError("limits: no [[corner]]")
    out = ["## Supply and conditions", "",
           "| corner | process | supply (V) | temperature (C) | resistors | capacitors |",
           "|---|---|---|---|---|---|"]
    for c in corners:
        try:
            out.append(f"| {c['name']} | {c['process'].upper()} | {c['vdd']:.3f} | {c['temp']} | "
                       f"x{c['params']['rscale']:.2f} | x{c['params']['cscale']:.2f} |")
        except KeyError as e:
            raise DatasheetError(f"limits: corner {c.get('name')} has no {e}")
    out += ["", "Wire load on every local net: " + "; ".join(f"{r.wire_ff} fF in {r.label}" for r in runs) + ".", ""]
    return out


def section_registers(rm):
    return (["## Register map", "", "From the map's one source (docs/regmap.toml).", ""]
            + regmap.doc_table(rm) + [""])


def spec_modes(spec_text):
    """The specification's '3. Modes' table: [(mode, N, output)]."""
    m = re.search(r"^## 3\. Modes\n(.*?)(?=^## )", spec_text, re.S | re.M)
    if not m:
        raise DatasheetError("specification: no '## 3. Modes' section")
    rows = re.findall(r"^\| (\d+) \| (\d+) \| ([0-9.]+ GHz) \|$", m.group(1), re.M)
    if not rows:
        raise DatasheetError("specification: the modes table has no rows")
    return [(int(a), int(b), c) for a, b, c in rows]


def code_cells(run, bench, where, names):
    f = run.figures(bench, where)
    if f is None:                     # no such run: the reason once, then '-'
        return [f"- ({why_missing(run, bench, where, '')})"] + ["-"] * (len(names) - 1)
    out = []
    for n in names:
        if f is not None and n in f:
            out.append(str(int(f[n])))
        else:
            out.append(f"- ({why_missing(run, bench, where, n)})")
    return out


def section_modes(spec_text, limits, runs):
    out = ["## Modes", "",
           "Stored codes at each corner: the model's (the logic through d_cosim, after its cold "
           "start's calibration) and the loop bench's preset (its own calibration of the transistor "
           "loop).", "",
           "| mode | N | output | corner | run | model band | model icp | model rtrim | "
           "loop preset band | loop preset icp | loop rtrim |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for mode, n, f_out in spec_modes(spec_text):
        for c in (x["name"] for x in limits["corner"]):
            for r in runs:
                cells = (code_cells(r, "model", r.where("model", c, n), ("band", "pump_code", "trim_code"))
                         + code_cells(r, "loop", r.where("loop", c, n),
                                      ("preset_band", "preset_code", "rtrim_code")))
                out.append(f"| {mode} | {n} | {f_out} | {c} | {r.label} | " + " | ".join(cells) + " |")
    return out + [""]


SEQ_LINE = re.compile(r"(cold start, N = \d+|calibrate N = \d+|N = \d+ to \d+, stored codes): "
                      r"write edge ([0-9.]+) ns, lock flag ([0-9.]+) ns \(([0-9.]+) ns\), "
                      r"band (\d+), pump code (\d+)")


def startup_step_names(model_py):
    """benches/model.py's STARTUP_STEPS (figure, start edge, end edge), read from its source
    (the bench's imports are not needed here); the names must be STEP_TEXT's, in its order."""
    for node in ast.parse(model_py).body:
        if (isinstance(node, ast.Assign) and len(node.targets) == 1
                and getattr(node.targets[0], "id", None) == "STARTUP_STEPS"):
            try:
                steps = ast.literal_eval(node.value)
            except ValueError:
                raise DatasheetError("benches/model.py: STARTUP_STEPS is not a literal")
            break
    else:
        raise DatasheetError("benches/model.py: no STARTUP_STEPS")
    names = [st[0] for st in steps]
    if names != list(STEP_TEXT):
        raise DatasheetError(f"benches/model.py's STARTUP_STEPS {names} are not the datasheet's "
                             f"steps {list(STEP_TEXT)}")
    return steps


def edge_text(edge):
    return "reset release" if edge is None else f"`{edge[0]}` {'rises' if edge[1] else 'falls'}"


def startup_column(run, corner, n, steps):
    """One corner and mode of the start-up table: its cells (the steps, their sum, lock_time_us in
    ns, the difference, release_to_lock_ns) and the difference (None where a figure is missing).
    The sum missing lock_time_us by more than STEP_SUM_NS raises."""
    w = run.where("model", corner, n)
    f = run.figures("model", w)
    if f is None:
        return [f"- ({why_missing(run, 'model', w, '')})"] + ["-"] * (len(steps) + 3), None

    def cell(name, form):
        return form.format(f[name]) if name in f else f"- ({why_missing(run, 'model', w, name)})"
    names = [st[0] for st in steps]
    have = [k for k in names if k in f]
    if not have:                      # a bench that prints no steps: the reason once
        cells = [f"- ({why_missing(run, 'model', w, 'start-up steps')})"] + ["-"] * len(names)
    else:
        cells = [cell(k, "{:.1f}") for k in names]
        cells.append(f"{sum(f[k] for k in names):.2f}" if len(have) == len(names) else "- (not every step)")
    lock = f["lock_time_us"] * 1e3 if "lock_time_us" in f else None
    cells.append(f"{lock:.2f}" if lock is not None else f"- ({why_missing(run, 'model', w, 'lock_time_us')})")
    diff = None
    if len(have) == len(names) and lock is not None:
        diff = sum(f[k] for k in names) - lock
        if not abs(diff) <= STEP_SUM_NS:    # a nan figure fails too
            raise DatasheetError(f"{run.label} model {w}: the start-up steps add up to {diff + lock:.3f} ns, "
                                 f"lock_time_us is {lock:.3f} ns (more than {STEP_SUM_NS} ns apart)")
    cells.append("-" if diff is None else f"{diff:+.3f}")
    cells.append(cell("release_to_lock_ns", "{:.1f}"))
    return cells, diff


def section_startup(limits, runs, modes, model_py):
    ci = runs[0]
    steps = startup_step_names(model_py)
    cols = [(c["name"], mode, n) for c in limits["corner"] for mode, n, _ in modes]
    out = ["## Start-up timing", "",
           f"Cold start in the model ({ci.label}, the real logic through d_cosim, one write CTRL = "
           "`enable` (+ `mode`) after the reset release), step by step from the logic's own outputs "
           "in the same run (the model bench's STARTUP_STEPS: each step from its start edge to the "
           "first end edge after it, the next step starting there), in ns, at each corner and "
           "mode.", "",
           "| step | states | from | to | " + " | ".join(f"{c}, mode {m} (N = {n})" for c, m, n in cols) + " |",
           "|---|---|---|---|" + "---|" * len(cols)]
    columns = [startup_column(ci, c, n, steps) for c, _, n in cols]
    labels = [(f"`{name}`", STEP_TEXT[name], edge_text(a), edge_text(b)) for name, a, b in steps]
    labels += [("sum of the steps", "", "reset release", "lock flag"),
               ("`lock_time_us` x 1000", "row cold_start", "reset release", "lock flag"),
               ("sum less lock time", f"must be within +-{STEP_SUM_NS} ns", "", ""),
               ("`release_to_lock_ns`", "the bench's own release to lock", "`inj_en` rises", "lock flag")]
    for i, lab in enumerate(labels):
        out.append("| " + " | ".join(lab) + " | " + " | ".join(col[0][i] for col in columns) + " |")
    diffs = [col[1] for col in columns if col[1] is not None]
    out += [""]
    if diffs:
        out += [f"In the {len(diffs)} of {len(columns)} columns with every figure, the steps add up "
                f"to lock_time_us within {STEP_SUM_NS} ns (the largest difference "
                f"{max(abs(d) for d in diffs):.3f} ns); tools/datasheet.py raises when they do not.", ""]
    else:
        out += ["No column has every figure: the sum is not checked.", ""]
    out += ["Sequences of the mode-change run (model, from the write's edge to the lock flag):", "",
            "| corner | run | sequence | write edge to lock flag (ns) | band | pump code |",
            "|---|---|---|---|---|---|"]
    for c in (x["name"] for x in limits["corner"]):
        for r in runs:
            lines = r.log("model", c)
            if lines is None:
                out.append(f"| {c} | {r.label} | - ({why_missing(r, 'model', c, 'sequence')}) | - | - | - |")
                continue
            seq = [ln for ln in lines if re.match(r"(cold start, N = |calibrate N = |N = \d+ to \d+, stored)", ln)]
            if not seq:
                out.append(f"| {c} | {r.label} | - ({why_missing(r, 'model', c, 'sequence line')}) | - | - | - |")
            for ln in seq:
                m = SEQ_LINE.fullmatch(ln.strip())
                if not m:
                    raise DatasheetError(f"{r.label} model {c}: sequence line not recognised: {ln}")
                out.append(f"| {c} | {r.label} | {m.group(1)} | {m.group(4)} | {m.group(5)} | {m.group(6)} |")
    return out + [""]


def flow_where(limits):
    """The one corner that the limits' flow rows name: the folder of the flow bench's run (signoff
    names a no_corners bench's folder tt)."""
    names = {c for sp in limits["spec"] if sp.get("figure", "").startswith("flow.")
             for c in sp.get("corners", [])}
    if len(names) != 1:
        raise DatasheetError(f"limits: the flow rows name {sorted(names) or 'no'} corners, not one")
    return names.pop()


def read_flow(path):
    try:
        d = json.loads(need(path).read_text())
    except json.JSONDecodeError as e:
        raise DatasheetError(f"flow report {path}: not JSON ({e})")
    if not isinstance(d, dict):
        raise DatasheetError(f"flow report {path}: not a JSON object")
    for k in FLOW_KEYS:
        if k not in d:
            raise DatasheetError(f"flow report {path}: no {k}")
        if not isinstance(d[k], (int, float)) or isinstance(d[k], bool):
            raise DatasheetError(f"flow report {path}: {k} is not a number")
    return d


def section_rows(limits, runs):
    out = ["## Figures", "",
           "Every row of the limits at its modes and corners; a cell is the figure of the run named "
           "in its column (its label and wire load), '-' with the reason where that run has no "
           "figure. The source says which bench gave the figure: the model (the behavioural loop "
           "with the real logic), the schematic (transistors, no extracted layout: ASAP7 has none "
           "for the analog blocks), the logic bench (RTL) or the flow (the routed logic).", "",
           "| row | what | mode | corner | limit | unit | source | " + " | ".join(
               f"{r.label} ({r.wire_ff} fF)" for r in runs) + " |",
           "|---|---|---|---|---|---|---|" + "---|" * len(runs)]
    for spec in limits["spec"]:
        if not {"name", "figure", "about"} <= set(spec) or "." not in spec["figure"]:
            raise DatasheetError(f"limits: a [[spec]] without name, about or BENCH.NAME figure: {spec}")
        bench, name = spec["figure"].split(".", 1)
        if bench not in SOURCE:
            raise DatasheetError(f"row {spec['name']}: bench {bench} has no known source")
        nd = spec.get("at", {}).get("ndiv")
        modes = (nd if isinstance(nd, list) else [nd]) if nd else [None]
        corners = spec.get("corners", [c["name"] for c in limits["corner"]])
        lim = results_table.limit_text(spec)
        title = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        src = SOURCE[bench]
        if bench == "flow":
            src += ", its own slow and fast library corners (signoff's folder tt)"
        for n in modes:
            mode = f"N = {n}" if n else ""
            for c in corners:
                cells = []
                for r in runs:
                    v = r.cells.get((spec["name"], mode, c))
                    cells.append(fig(v[0]) if v else f"- ({why_missing(r, bench, r.where(bench, c, n), name)})")
                out.append(f"| {title} | {spec['about'].replace('|', chr(92) + '|')} | {mode or '-'} | {c} | {lim} | "
                           f"{spec.get('unit', '')} | {src} | " + " | ".join(cells) + " |")
    return out + [""]


NOISE_LINE = re.compile(r"noise budget: jitter ([0-9.]+) ps rms \(([^)]*)\); (.*?); ([0-9.]+) min")


def section_noise(runs):
    out = ["## Noise budget", "",
           "Random jitter is an estimate from simulated sensitivities and device noise (ngspice has "
           "no periodic noise analysis and its devices are silent in transient): the model bench's "
           "noise budget at tt, N = 24, by source.", "",
           "| run | source | jitter (ps rms) | share of the variance (%) |", "|---|---|---|---|"]
    for r in runs:
        w = r.where("model", "tt", 24)
        lines = r.log("model", w)
        if lines is None:
            raise DatasheetError(f"{r.label}: no model run at {w} for the noise budget")
        hits = [NOISE_LINE.fullmatch(ln.strip()) for ln in lines if ln.startswith("noise budget: jitter")]
        if len(hits) != 1 or hits[0] is None:
            raise DatasheetError(f"{r.label} model {w}: not one readable 'noise budget: jitter' line")
        m = hits[0]
        parts = [p.strip() for p in m.group(3).split(",")]
        for p in parts:
            s = re.fullmatch(r"(\w+) ([0-9.]+) ps \(([0-9.]+) %\)", p)
            if not s:
                raise DatasheetError(f"{r.label} noise budget: source {p!r} not recognised")
            out.append(f"| {r.label} | {s.group(1)} | {s.group(2)} | {s.group(3)} |")
        out.append(f"| {r.label} | total ({m.group(2)}) | {m.group(1)} | 100 |")
    return out + [""]


def section_plots(plot_dir):
    pngs = sorted(need(plot_dir).glob("*.png"))
    out = ["## Plots", ""]
    out += [f"- [{p.stem}](plots/{p.name})" for p in pngs] or ["No plot in docs/plots."]
    return out + [""]


def make_vars(mk_text, names):
    """'export NAME = value' lines of a make file, for NAMES (each must be there)."""
    got = dict(re.findall(r"^export\s+(\w+)\s*=\s*(.*?)\s*$", mk_text, re.M))
    for k in names:
        if k not in got:
            raise DatasheetError(f"flow/config.mk: no 'export {k} = ...'")
    return {k: got[k] for k in names}


def section_flow(run, limits, root):
    w = flow_where(limits)
    path = run.spec / "flow" / w / "flow_report.json"
    flow = read_flow(path)
    mk = make_vars(need(root / "flow" / "config.mk").read_text(), ("PLATFORM", "DESIGN_NAME"))
    derate = re.findall(r"^set_timing_derate\s+(-early|-late)\s+([0-9.]+)\s*$",
                        need(root / "flow" / "rotrak_ctrl.sdc").read_text(), re.M)
    if sorted(k for k, _ in derate) != ["-early", "-late"]:
        raise DatasheetError("flow/rotrak_ctrl.sdc: not one set_timing_derate -early and one -late line")
    der = dict(derate)
    out = ["## Logic after the flow", "",
           f"`{mk['DESIGN_NAME']}` (rtl/*.sv) through the kit's stock OpenROAD flow (ORFS, platform "
           f"{mk['PLATFORM']}) with flow/config.mk and flow/rotrak_ctrl.sdc (derate: early paths x{der['-early']}, "
           f"late ones x{der['-late']}), from synthesis to the routed GDS; the routed block is then "
           "timed at each library corner alone, setup and hold at both. From the flow bench's report "
           f"in {run.label} (spec/flow/{w}/flow_report.json).", "",
           "| figure | value | unit |", "|---|---|---|"]
    out += [f"| {what} | {int(flow[k]) if integer else fig(flow[k])} | {u} |"
            for k, (what, u, integer) in FLOW_KEYS.items()]
    out += ["", "The design-rule markers are the detailed router's and its antenna check's. The kit's "
            "KLayout rule deck is not run in CI: its front-end rules are too slow for the CI "
            "on this block (\"Design failures and run records, by block\", section flow: \"flow: the "
            "kit's KLayout rule deck is too slow for the CI\"); `make flow-drc` runs it on a run's "
            "GDS. The flow's `make lvs` fails as the kit installs it and is no row.", ""]
    png = root / "docs" / "plots" / "flow_layout.png"
    out += ([f"![the routed {mk['DESIGN_NAME']}](plots/flow_layout.png)", ""] if png.exists()
            else ["No docs/plots/flow_layout.png (`make layout-png` draws it from a run's flow folder).", ""])
    return out


def fault_item_name(entry):
    """The name of a [[fault]] entry's item in signoff's faults check: its name, or its patch's
    stem."""
    if "name" in entry:
        return entry["name"]
    if "patch" not in entry:
        raise DatasheetError(f"signoff/rotrak.toml: a [[fault]] with neither name nor patch: {entry}")
    return Path(entry["patch"]).stem


def section_faults(run, config, limits, root):
    faults = config.get("fault")
    if not faults:
        raise DatasheetError("signoff/rotrak.toml: no [[fault]]")
    check = run.report()["checks"].get("faults")
    if not isinstance(check, dict) or "status" not in check or not isinstance(check.get("items"), list):
        raise DatasheetError(f"{run.folder / 'report.json'}: no faults check with status and items")
    items = {}
    for it in check["items"]:
        if not isinstance(it, dict) or not {"name", "status"} <= set(it):
            raise DatasheetError(f"{run.folder / 'report.json'}: a faults item without name or status: {it}")
        items[it["name"]] = it
    about = {sp["name"]: sp.get("about", "") for sp in limits["spec"]}
    out = ["## Planted faults", "",
           "The [[fault]] entries of signoff/rotrak.toml: each a deliberate slip in a patch that signoff "
           "applies to a copy of the project and that must turn its row from met to missed (the "
           "page \"rotrak planted faults\" says what each plants). On ASAP7 there is no analog "
           "layout, so the layout's fault is one in the flow's constraints. The verdict is the faults "
           f"check's in {run.label}'s report ({run.folder.name}/report.json), as it stands.", "",
           "| fault | patch | fails | row | verdict | what the check says |", "|---|---|---|---|---|---|"]
    for e in faults:
        name = fault_item_name(e)
        if "fails" not in e:
            raise DatasheetError(f"signoff/rotrak.toml: fault {name} has no fails")
        if "patch" in e:
            need(root / e["patch"])
        row = e["fails"].split(":", 1)[1] if e["fails"].startswith("spec:") else ""
        it = items.pop(name, None)
        verdict, text = ((it["status"], str(it.get("text", "")).replace("|", chr(92) + "|")) if it
                         else ("-", f"no item for it in {run.label}'s report"))
        out.append(f"| {name} | {e.get('patch', '-')} | {e['fails']} | "
                   f"{row + ': ' + about[row] if row in about else row or '-'} | {verdict} | {text} |")
    for name, it in items.items():
        out.append(f"| {name} | - | - | - | {it['status']} | {str(it.get('text', '')).replace('|', chr(92) + '|')} "
                   "(an item of the report with no entry in signoff/rotrak.toml) |")
    out += ["", f"The faults check in {run.label}: {check['status']}"
            + "".join(f"; {n}" for n in check.get("notes", [])) + ".", ""]
    return out


# ------------------------------------------------------------------------------- the whole page
def build(runs_args, texts, root=ROOT, spec_path=None, plot_dir=None):
    """The datasheet's text. runs_args: ['LABEL=FOLDER', ...], the CI run first; texts:
    ['LABEL=text', ...], one for every run."""
    root = Path(root)
    if not runs_args:
        raise DatasheetError("no run given")
    tx = dict(label_value(t, first=True) for t in texts)
    limits = tomllib.loads(need(root / "signoff" / "rotrak.limits.toml").read_text())
    config = tomllib.loads(need(root / "signoff" / "rotrak.toml").read_text())
    runs = []
    for a in runs_args:
        lab, folder = label_value(a)
        if lab not in tx:
            raise DatasheetError(f"run {lab}: no --text {lab}=...")
        runs.append(Run(lab, folder, tx[lab], limits))
    spec_text = need(spec_path or root.parent / "shared" / "specification.md").read_text()
    rm = regmap.load(need(root / "docs" / "regmap.toml"))
    modes = spec_modes(spec_text)
    out = [GENERATED, "", "# rotrak datasheet", "",
           "Generated by tools/datasheet.py from the runs named here; do not edit by hand. The first "
           "is the CI run: the start-up steps, the flow and the faults are its own.", ""]
    out += [f"- {r.label}: {r.text} (folder {r.folder.name}, wire load {r.wire_ff} fF)" for r in runs]
    out += [""]
    out += section_ip(spec_text)
    out += section_pins(need(root / "circuits" / "rotrak_core.sp").read_text(),
                        need(root / "rtl" / "rotrak_ctrl.sv").read_text())
    out += section_conditions(limits, runs)
    out += section_registers(rm)
    out += section_modes(spec_text, limits, runs)
    out += section_startup(limits, runs, modes, need(root / "benches" / "model.py").read_text())
    out += section_rows(limits, runs)
    out += section_noise(runs)
    out += section_plots(plot_dir or root / "docs" / "plots")
    out += section_flow(runs[0], limits, root)
    out += section_faults(runs[0], config, limits, root)
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--run", action="append", required=True, help="LABEL=RUN_FOLDER (the CI run first)")
    ap.add_argument("--text", action="append", required=True, help="LABEL=command, date, commit")
    ap.add_argument("--out", default=str(ROOT / "docs" / "datasheet.md"))
    a = ap.parse_args(argv)
    text = build(a.run, a.text)
    Path(a.out).write_text(text + "\n")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as e:
        raise SystemExit(f"datasheet: {e}")
