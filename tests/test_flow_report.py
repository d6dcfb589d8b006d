"""flow/report.py (the flow bench's figures from its run's files) and flow/core_loads.py (the
SDC's loads and driving cells from the core's netlist): known answers, and missing or garbled
inputs that must fail."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import core_loads  # noqa: E402
import report  # noqa: E402

BASE = "asap7/rotrak_ctrl/base"


def _run(tmp_path, slow="sta setup_ws = -12.500\nsta hold_ws = 40.000\n",
         fast="sta setup_ws = 300.000\nsta hold_ws = 7.250\n", route=None, fin=None, ffs=3):
    out = tmp_path / "run"
    (out / "orfs/logs" / BASE).mkdir(parents=True)
    (out / "orfs/results" / BASE).mkdir(parents=True)
    (out / "sta_slow.log").write_text("[INFO ORD-0030] Using 1 thread(s).\n" + slow)
    (out / "sta_fast.log").write_text(fast)
    route = route if route is not None else {
        "detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1,
        "detailedroute__antenna__violating__pins": 0}
    fin = fin if fin is not None else {
        "finish__design__instance__count__stdcell": 4430,
        "finish__design__instance__area__stdcell": 505.25,
        "finish__design__instance__utilization__stdcell": 0.5107}
    (out / "orfs/logs" / BASE / "5_2_route.json").write_text(json.dumps(route))
    (out / "orfs/logs" / BASE / "6_report.json").write_text(json.dumps(fin))
    v = "module m();\n" + "".join(f"  DFFHQNx1_ASAP7_75t_R r{i} (.D(a));\n" for i in range(ffs)) + \
        "  INVx1_ASAP7_75t_R u (.A(a));\nendmodule\n"
    (out / "orfs/results" / BASE / "6_final.v").write_text(v)
    return out


def test_known(tmp_path):
    f = report.figures(_run(tmp_path))
    # setup from the slow corner, hold from the fast one, not the other way round
    assert f["setup_slack_ps"] == -12.5 and f["hold_slack_ps"] == 7.25
    assert f["setup_slack_fast_ps"] == 300.0 and f["hold_slack_slow_ps"] == 40.0
    assert f["drc_violations"] == 3 and f["drc_router"] == 2 and f["antenna_violations"] == 1
    assert f["cells"] == 4430 and f["area_um2"] == 505.25
    assert f["utilisation_pct"] == pytest.approx(51.07)
    assert f["flip_flops"] == 3


@pytest.mark.parametrize("kw", [
    {"slow": "sta setup_ws = 1.0\n"},                      # a corner's hold line missing
    {"fast": "setup 3\n"},                                 # garbled
    {"route": {"detailedroute__route__drc_errors": 0}},    # antenna counts missing
    {"fin": {"finish__design__instance__count__stdcell": 1}},
    {"ffs": 0},
])
def test_missing_fails(tmp_path, kw):
    with pytest.raises(report.ReportError):
        report.figures(_run(tmp_path, **kw))


def test_missing_file_fails(tmp_path):
    out = _run(tmp_path)
    (out / "sta_fast.log").unlink()
    with pytest.raises(report.ReportError):
        report.figures(out)


NET = """* test core
.subckt leaf vdd vss a y
N1 y a vss vss nmos_rvt nfin=2 l=20n
N2 y a vdd vdd pmos_rvt nfin=2 l=40n
.ends leaf
.subckt drv vdd vss i o
N3 o i vss vss nmos_rvt nfin=1 l=20n
N4 o i vdd vdd pmos_rvt nfin=1 l=20n
.ends drv
.subckt rotrak_core vdd vss b0 div
X1 vdd vss b0 n1 leaf
X2 vdd vss b0 n2 leaf
X3 vdd vss n1 div drv
.ends rotrak_core
"""


def test_core_loads_known(tmp_path):
    (tmp_path / "c.sp").write_text(NET)
    subs = core_loads.read_subckts(tmp_path)
    fins, segs = core_loads.gate_fins(subs, "rotrak_core", "b0")
    # two leaves, each 2 fins at 20 nm and 2 fins at 40 nm (= 4 at 20 nm): 12; 3 net pieces
    assert fins == pytest.approx(12) and segs == 3
    assert core_loads.driver(subs, "rotrak_core", "div") == ("drv", 1, 1)
    assert core_loads.gate_fins(subs, "rotrak_core", "nothing") == (0, 1)


def test_core_loads_bad_length(tmp_path):
    (tmp_path / "c.sp").write_text(NET.replace("l=40n", "l=0.04u"))
    with pytest.raises(ValueError):
        core_loads.read_subckts(tmp_path)
