"""A real run through ngspice's shared library (benches/lib/ngshared.py): a small RC deck halted
twice, a source altered at the first halt, the run resumed to its end; its log, with the driver's
halts marked (closed_driver.HaltMarker), passes the batch runs' log check. Made in a subprocess,
since the library holds one circuit a process."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIB = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")

SCRIPT = r'''
import sys
sys.path.insert(0, sys.argv[1])
from lib import spice
from lib.closed_driver import HaltMarker
from lib.ngshared import NgShared
lines = []
mark = HaltMarker()
ng = NgShared(echo=lambda s: lines.append(mark(s)))
ng.start_up()
ng.cmd("source rc.sp")
ng.cmd("stop when time > 1e-09")
ng.cmd("tran 1p 5e-09 0 10p uic")
t = ng.vec("time")
assert 1e-9 < t[-1] < 1.05e-9, t[-1]
assert abs(ng.vec("v(out)")[-1]) < 1e-9
ng.cmd("alter vin dc = 1")
ng.cmd("delete all")
ng.cmd("stop when time > 3e-09")
ng.cmd("resume")
t, v = ng.vec("time"), ng.vec("v(out)")
assert 3e-9 < t[-1] < 3.05e-9, t[-1]
# 1 kOhm, 1 pF: after 2 ns the output is at 1 - exp(-2)
assert abs(v[-1] - (1 - 2.718281828 ** (-(t[-1] - 1e-9) / 1e-9))) < 0.02, v[-1]
ng.cmd("delete all")
ng.cmd("resume")
assert ng.vec("time")[-1] >= 5e-9 * (1 - 1e-6)
spice.check_log("\n".join(lines), "rc.sp", "log")
print("HALTS", sum("(halt)" in x for x in lines))
'''


def test_halts_alter_and_resume_on_a_real_run(tmp_path):
    assert os.path.isfile(LIB), f"no ngspice shared library at {LIB}"
    (tmp_path / "rc.sp").write_text("* rc\nVin in 0 0\nR1 in out 1k\nC1 out 0 1p\n"
                                    ".control\nsave v(out)\n.endc\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-c", SCRIPT, str(ROOT / "benches")], cwd=tmp_path,
                       env=env, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "HALTS 4" in r.stdout


def test_start_up_without_its_file_fails(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "benches"))
    from lib import ngshared
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    ng = ngshared.NgShared.__new__(ngshared.NgShared)     # no library needed to read the file
    with pytest.raises(ngshared.NgError, match="no .spiceinit"):
        ngshared.NgShared.start_up(ng)
