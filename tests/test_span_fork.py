"""The design check benches/lib/span_fork.py on a real run through ngspice's shared library: a
small deck (a 1 GHz 'clk_out' against a 250 MHz 'ref', N = 4) forked at 20 ns; both halves reach
the end, the fine half at the global pacer's step, and e_k is the same in both (ideal sources).
Made in a subprocess, since the library holds one circuit a process."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIB = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")
sys.path.insert(0, str(ROOT / "benches"))
from lib import span_fork  # noqa: E402

DECK = """* span_fork test
Vref ref 0 PULSE(0 0.7 1.995n 10p 10p 1.99n 4n)
Vclk clk_out 0 PULSE(0 0.7 2.095n 10p 10p 0.49n 1n)
R1 clk_out 0 1k
Vpg pg 0 0
.control
save v(ref) v(clk_out)
.endc
.end
"""


def test_fork_deck_drops_the_save_line_and_adds_the_gated_pacer(tmp_path):
    (tmp_path / "d.sp").write_text(DECK)
    span_fork.fork_deck(tmp_path / "d.sp", tmp_path / "f.sp", 1.25e-12)
    text = (tmp_path / "f.sp").read_text()
    assert "save v(ref)" not in text
    assert "Vpg2 pg2 0 0" in text and text.index("Bgpace") < text.index(".control")
    assert "1.066667e+11" in text          # 1 / (7.5 x 1.25 ps)


def test_fork_deck_without_one_save_line_fails(tmp_path):
    (tmp_path / "d.sp").write_text(DECK.replace("save v(ref) v(clk_out)\n", ""))
    with pytest.raises(SystemExit):
        span_fork.fork_deck(tmp_path / "d.sp", tmp_path / "f.sp", 1.25e-12)


def test_a_real_fork_runs_both_halves(tmp_path):
    assert os.path.isfile(LIB), f"no ngspice shared library at {LIB}"
    (tmp_path / "d.sp").write_text(DECK)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "lib" / "span_fork.py"),
                        str(tmp_path / "d.sp"), str(tmp_path / "out"), "--gate-ns", "10",
                        "--fork-ns", "20", "--span-ns", "20", "--fine-ps", "2", "--vdd", "0.7",
                        "--ndiv", "4"], cwd=tmp_path, env=env, capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    lines = r.stdout.splitlines()
    base = [x for x in lines if x.startswith("base: median step")][0]
    fine = [x for x in lines if x.startswith("fine: median step")][0]
    assert float(base.split()[3]) > 2 * float(fine.split()[3])   # 5 ps against 2 ps
    rows = [x.split() for x in lines if x.strip() and x.split()[0].replace(".", "").isdigit()]
    assert len(rows) >= 4
    for _t, eb, ef in rows:
        assert abs(float(eb) - float(ef)) < 0.05
