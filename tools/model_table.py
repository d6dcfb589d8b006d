#!/usr/bin/env python3
"""Writes the table of the model's measured parameters in docs/architecture.md from a sign-off
run's model runs.

    python3 tools/model_table.py "RUN TEXT" SPEC_FOLDER

SPEC_FOLDER is a run's spec/ folder (build/signoff/rotrak-w0.15/spec after `make test`); the
model bench's runs at N = 16 and 24 of each corner (model/CORNER_ndiv_N/model_params.json, which
benches/model.py writes) give one cell each: the transistor's figure, then the model's parameter
solved to it. The PFD's, the select gate's and the filter's forcing come from the N = 16 run (the
N = 24 run and the run without ndiv measure them again on the same netlist, in their own
model_params.json, which this table does not read), the ring's from the run at its N. A missing run, file or key fails:
the table is written whole or not at all. The table replaces what stands between the lines
`<!-- model parameters: begin -->` and `<!-- model parameters: end -->`; its first line says that
it is generated, by this script, and names the run (RUN TEXT: command, commit, date).
"""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "docs" / "architecture.md"
BEGIN, END = "<!-- model parameters: begin -->", "<!-- model parameters: end -->"
CORNERS = ["tt", "ss", "ss_cold", "ff"]

# (block, figure key, unit scale, unit, parameter key, parameter scale, parameter unit,
#  the deck that measures it, what the parameter stands for in the model's equations)
ROWS = [
    ("force", "g_iin", 1e3, "mS", "gfi", 1e3, "mS",
     "model_meas.forcing_meas: lpf forced by fmid, 1 uA into and out of iin (two operating points)",
     "lpf.va: iin's conductance to the forced level"),
    ("force", "t_settle", 1e9, "ns", "gfmp", 1e3, "mS",
     "model_meas.forcing_meas: lpf forced flo, then fhi; vctrl's settle to 1 %",
     "lpf.va: m's and p's conductance to the forced level (solved to the settle time)"),
    ("pfd", "on_up", 1e12, "ps", "trst", 1e12, "ps",
     "model_pfd.measure: PFD + lock_sense + pump load, ref and fb each through the clock "
     "buffer's resistance and refbuf, coincident edges",
     "pfd.va: the reset's first-order delay (UP's on-time)"),
    ("pfd", "on_dn", 1e12, "ps", "dck", 1e12, "ps",
     "the same deck", "pfd.va: the extra lag of one side's gated clock (on_up - on_dn)"),
    ("pfd", "rise_skew", 1e12, "ps", "tdo", 1e12, "ps",
     "the same deck", "pfd.va: the lag of the dn output (dn's rise after up's)"),
    ("pfd", "thr_up", 1e12, "ps", "dlsu", 1e12, "ps",
     "the same deck, leads swept to 0.25 ps", "pfd.va: ld_up's sampling delay (its threshold)"),
    ("pfd", "thr_dn", 1e12, "ps", "dlsd", 1e12, "ps",
     "the same deck, lags swept to 0.25 ps", "pfd.va: ld_dn's sampling delay (its threshold)"),
    ("sel", "t_set_sel", 1e12, "ps", "tset", 1e12, "ps",
     "model_sel.measure: sel_gate with its core loads (PFD, lock_sense, inj_mux, rc_cal), ref "
     "through refbuf, y/out/fb with the ring's edges", "selgate.va: sel's rise lag"),
    ("sel", "t_set_selm", 1e12, "ps", "tsetm", 1e12, "ps", "the same deck",
     "selgate.va: selm's rise lag"),
    ("sel", "t_rel_sel", 1e12, "ps", "trel", 1e12, "ps", "the same deck (order of lock)",
     "selgate.va: sel's fall lag after ref AND out"),
    ("sel", "t_rel_selm", 1e12, "ps", "trelm", 1e12, "ps", "the same deck (order of lock)",
     "selgate.va: selm's fall lag after ref AND fb"),
    ("ring", "d_mux", 1e12, "ps", "gref", 1, "",
     "model_ring.measure: the ring with its core loads and the real select gate, free run and a "
     "20 ps reference kick, injected every 4 periods, at the fit's lock point",
     "osc.va: the first stage's current factor while injected (refc -> y against fb -> y)"),
    ("ring", "m", 1, "", "mem", 1, "", "the same kick run",
     "osc.va: the injected edge's delay per period of the ring's wait (the memory)"),
]


def load(spec, corner, ndiv):
    path = Path(spec) / "model" / f"{corner}_ndiv_{ndiv}" / "model_params.json"
    if not path.is_file():
        sys.exit(f"model_table: no {path}")
    return json.loads(path.read_text())


def pick(run, block, key, param, ndiv):
    figs, params = run["figures"], run["params"]
    if block == "force":
        f, p = figs["force"], params["lpf"]
    elif block == "ring":
        f, p = figs["timing"]["ring"][str(ndiv)], params["ring"][str(ndiv)]
    else:
        f, p = figs["timing"][block], params[block]
    if key not in f or param not in p:
        sys.exit(f"model_table: the run at N = {ndiv} lacks {block}.{key} or {param}")
    return float(f[key]), float(p[param])


def cell(fig, par, row):
    _, _, fs, fu, _, ps, pu = row[:7]
    return f"{fig * fs:.4g} {fu} -> {par * ps:.4g} {pu}".replace("  ", " ").strip()


def shown(spec):
    """The spec folder as the run's clone names it (from its build/ on), not the scratch path."""
    parts = Path(spec).resolve().parts
    return "/".join(parts[parts.index("build"):]) if "build" in parts else str(spec)


def table(run_text, spec):
    runs = {(c, n): load(spec, c, n) for c in CORNERS for n in (16, 24)}
    out = [f"<!-- generated by tools/model_table.py from the model runs of {shown(spec)} "
           "(model_params.json); do not edit by hand -->",
           f"Run: {run_text}. Each cell: the transistor's figure at the corner -> the model's "
           "parameter solved to it (benches/lib/model_meas.py, timing_meas and forcing_params).",
           "",
           "| parameter | figure | deck | stands for | " + " | ".join(CORNERS) + " |",
           "|---|---|---|---|" + "---|" * len(CORNERS)]
    for row in ROWS:
        block, key, _, _, param = row[:5]
        deck, meaning = row[7], row[8]
        modes = (16, 24) if block == "ring" else (16,)
        for n in modes:
            cells = []
            for c in CORNERS:
                fig, par = pick(runs[(c, n)], block, key, param, n)
                cells.append(cell(fig, par, row))
            name = f"{param} (N = {n})" if block == "ring" else param
            out.append(f"| {name} | {key} | {deck} | {meaning} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    text = DOC.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"model_table: {DOC} lacks the markers")
    new = table(sys.argv[1], sys.argv[2])
    a, b = text.index(BEGIN) + len(BEGIN), text.index(END)
    DOC.write_text(text[:a] + "\n" + new + "\n" + text[b:])


if __name__ == "__main__":
    main()
