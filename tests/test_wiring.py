"""The benches' wiring: every [[bench]] of signoff/rotrak.toml (and of benches/design.toml) runs
a script that exists, and every figure that a row of signoff/rotrak.limits.toml names
(bench.figure) is printed by that bench's script, so that a renamed figure or a renamed bench fails
here rather than as "not measured" at the end of a sign-off run. A row whose bench is not in the
configuration must be listed in signoff/pending (a part not built yet).

"Printed" is read from the script's text (the benches print `name = value` lines): a literal
print of "NAME = ..." (Python f-strings, SystemVerilog $display), or NAME as a key of a dict
(d["NAME"] = ..., "NAME": ..., dict(NAME=...)) in a script that prints its dicts with a loop of
the form f"{k} = {v}". For a shell script, the files it names under its own folder are read too
(the logic bench's runner compiles and runs benches/logic/*.sv).
"""
import re
import shlex
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "rotrak.toml"
LIMITS = ROOT / "signoff" / "rotrak.limits.toml"
DESIGN = ROOT / "benches" / "design.toml"
PENDING = ROOT / "signoff" / "pending"


def load(path):
    return tomllib.loads(path.read_text())


def benches(path):
    cfg = load(path)
    out = cfg.get("bench", [])
    assert out, f"{path}: no [[bench]]"
    return {b["name"]: b for b in out}


def scripts(bench):
    """The script files a bench's command runs (the arguments that name files in the project)."""
    words = shlex.split(bench["command"])
    files = [ROOT / w for w in words if re.search(r"\.(py|sh)$", w)]
    assert files, f"bench {bench['name']}: no script in its command {bench['command']!r}"
    return files


def script_texts(bench):
    """The texts the bench's figures come from: its scripts, and for a shell script the files it
    names in its own folder."""
    texts = []
    for f in scripts(bench):
        text = f.read_text()
        texts.append(text)
        if f.suffix == ".sh":
            for name in sorted(set(re.findall(r"[\w/.-]+\.(?:sv|py|v)\b", text))):
                p = ROOT / name
                if p.parent == f.parent and p.exists():
                    texts.append(p.read_text())
    return texts


def printed_names(text):
    """Figure names a script's text prints (module docstring)."""
    names = set(re.findall(r"""["'](\w+) = """, text))
    if re.search(r"""\{\w+\} = \{""", text):          # a loop printing a dict: f"{k} = {v...}"
        names |= set(re.findall(r"""\[\s*["'](\w+)["']\s*\](?:\s*,\s*\w+)*\s*=[^=]""", text))
        names |= set(re.findall(r"""["'](\w+)["']\s*:""", text))
        for body in re.findall(r"\bdict\(([^()]*(?:\([^()]*\)[^()]*)*)\)", text, re.S):
            names |= set(re.findall(r"(?:^|[,(\s])(\w+)\s*=[^=]", body))
    return names


def rows():
    return load(LIMITS)["spec"]


def test_scanner_sees_prints_and_misses_renames():
    loop = 'figs = {"lock_time_us": 1}\nfigs["bw_mhz"] = 2\nout = dict(pole_error_pct=3, b=f(1, 2))\n' \
           'figs["flag"], _ = g()\n' \
           'for k, v in figs.items():\n    print(f"{k} = {v:.6g}")\nprint(f"rtrim_code = {c}")\n'
    assert {"lock_time_us", "bw_mhz", "pole_error_pct", "rtrim_code", "b", "flag"} <= printed_names(loop)
    assert "lock_time_ns" not in printed_names(loop)
    # without a printing loop, dict keys are not prints
    assert printed_names('figs = {"lock_time_us": 1}\n') == set()
    assert printed_names('$display("failures = %0d", failures);') == {"failures"}


@pytest.mark.parametrize("path", [CONFIG, DESIGN], ids=["rotrak.toml", "design.toml"])
def test_every_bench_script_exists(path):
    for name, b in benches(path).items():
        for f in scripts(b):
            assert f.is_file(), f"bench {name}: {f.relative_to(ROOT)} does not exist"


@pytest.mark.parametrize("path", [CONFIG, DESIGN], ids=["rotrak.toml", "design.toml"])
def test_bench_cells_are_library_cells(path):
    cfg = load(path)
    cells = cfg["library"]["cells"]
    for c in cells:
        assert (ROOT / cfg["library"]["schematic"].format(cell=c)).is_file(), c
    for name, b in benches(path).items():
        missing = set(b.get("cell", [])) - set(cells)
        assert not missing, f"bench {name}: cells {sorted(missing)} are not library cells"


def test_design_config_includes_the_limits():
    assert load(DESIGN)["include"] == "signoff/rotrak.limits.toml"
    assert not (ROOT / "signoff" / "design.toml").exists()


def test_every_row_figure_is_printed_by_its_bench():
    config = benches(CONFIG)
    pending = PENDING.read_text()
    missing = []
    for row in rows():
        bench, fig = row["figure"].split(".", 1)
        if bench not in config:
            # not built yet: the row must be on the pending list
            if not re.search(rf"^rotrak:spec:{re.escape(row['name'])}\s", pending, re.M):
                missing.append(f"row {row['name']}: bench {bench} is not in {CONFIG.name} and the "
                               f"row is not in signoff/pending")
            continue
        names = set().union(*(printed_names(t) for t in script_texts(config[bench])))
        if fig not in names:
            missing.append(f"row {row['name']}: {bench}'s script prints no {fig}")
    assert not missing, "\n".join(missing)


def test_as_printed_figures_are_printed():
    for name, b in benches(CONFIG).items():
        names = set().union(*(printed_names(t) for t in script_texts(b)))
        for fig in b.get("as_printed", []):
            assert fig in names, f"bench {name}: as_printed {fig} is not printed"


def test_every_row_names_a_bench_and_a_figure():
    for row in rows():
        assert re.fullmatch(r"\w+\.\w+", row["figure"]), row


def test_makefile_pipes_keep_the_exit_status():
    # a recipe line that pipes a command into tee must fail when the command fails: bash with
    # pipefail set on that line, or a check of PIPESTATUS after it
    text = (ROOT / "Makefile").read_text()
    assert re.search(r"^SHELL\s*:?=\s*/bin/bash\s*$", text, re.M), "the Makefile's SHELL is not bash"
    lines = [ln for ln in text.replace("\\\n", " ").splitlines() if ln.startswith("\t")]
    piped = [ln for ln in lines if re.search(r"\|\s*tee\b", ln)]
    assert piped, "no recipe pipes into tee (the check has nothing to read)"
    for ln in piped:
        assert "pipefail" in ln.split("|")[0] or "PIPESTATUS" in ln, f"exit status lost: {ln.strip()}"
