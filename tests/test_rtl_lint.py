"""Verilator's lint with every warning on (-Wall) runs clean on rtl/ (top rotrak_ctrl, which
instantiates every module of rtl/): a width, unused-signal or style warning fails here."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_verilator_wall_is_clean():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH: the lint cannot run")
    srcs = sorted(str(p.relative_to(ROOT)) for p in (ROOT / "rtl").glob("*.sv"))
    assert srcs, "no rtl/*.sv"
    p = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "rotrak_ctrl", *srcs],
                       cwd=ROOT, capture_output=True, text=True, timeout=120)
    text = p.stdout + p.stderr
    assert p.returncode == 0 and "%Warning" not in text and "%Error" not in text, text[-3000:]
