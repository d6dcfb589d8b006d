"""docs/results_table.py: the README's results table, one load and both loads side by side."""
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "docs"))
import results_table  # noqa: E402


def setup(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "rotrak.limits.toml", tmp_path / "signoff")
    shutil.copy(ROOT / "signoff" / "rotrak.toml", tmp_path / "signoff")
    (tmp_path / "README.md").write_text(f"head\n{results_table.BEGIN}\nold\n{results_table.END}\ntail\n")
    monkeypatch.setattr(results_table, "ROOT", tmp_path)
    for name, hi in (("a.csv", 6.9), ("b.csv", 6.2)):
        (tmp_path / name).write_text(f"row,where,value,unit,netlist\nband_high,ss,{hi},GHz,schematic\n"
                                     "lock,ff ndiv=16,0.0,,schematic\n")
    return tmp_path


def table_line(text, start):
    return next(ln for ln in text.splitlines() if ln.startswith(start))


def test_one_load(tmp_path, monkeypatch):
    t = setup(tmp_path, monkeypatch)
    results_table.main("RUN", [f"run A={t / 'a.csv'}"])
    text = (t / "README.md").read_text()
    assert text.startswith("head\n") and text.endswith("tail\n") and "\nold\n" not in text
    assert table_line(text, "| band_high |") == "| band_high | - | >= 6.3 GHz | - | 6.9 (a) | - | - |"
    assert "0.30 fF" not in text


def test_both_loads(tmp_path, monkeypatch):
    t = setup(tmp_path, monkeypatch)
    results_table.main("RUN", [f"run A={t / 'a.csv'}"], [f"run B={t / 'b.csv'}"])
    text = (t / "README.md").read_text()
    assert table_line(text, "| band_high |") == "| band_high | - | >= 6.3 GHz | - / - | 6.9 (a) / 6.2 (b) | - / - | - / - |"
    assert table_line(text, "| lock | N = 16 |").endswith("| 0 (a) / 0 (b) |")
    assert "(b) run B [0.30 fF]" in text


def test_the_projects_own_rows_follow_the_locked_ones(tmp_path, monkeypatch):
    # signoff/rotrak.toml's [[spec]] (model_kd) gets its line, with its own limits, after the
    # locked file's rows
    t = setup(tmp_path, monkeypatch)
    (t / "c.csv").write_text("row,where,value,unit,netlist\nmodel_kd,ss ndiv=24,-6.477,%,schematic\n"
                             "band_high,ss,6.9,GHz,schematic\n")
    results_table.main("RUN", [f"run C={t / 'c.csv'}"])
    text = (t / "README.md").read_text()
    assert table_line(text, "| model_kd | N = 24 |") == \
        "| model_kd | N = 24 | >= -10 and <= 10 % | - | -6.477 (a) | - | - |"
    rows = [ln.split("|")[1].strip() for ln in text.splitlines() if ln.startswith("| ")]
    assert rows.index("model_kd") > rows.index("flow_drc")
