"""The flow bench's figures from one run of flow/run.sh (read, never estimated).

    python flow/report.py OUT_DIR T0

OUT_DIR holds the ORFS tree (orfs/) and the two corner logs of flow/sta.tcl (sta_slow.log,
sta_fast.log); T0 is the run's start (Unix seconds). Prints, as "name = number":
  setup_slack_ps   worst setup slack at the slow library corner (sta_slow.log)
  hold_slack_ps    worst hold slack at the fast library corner (sta_fast.log)
  setup_slack_fast_ps, hold_slack_slow_ps   the other two, for the datasheet
  drc_router       the detailed router's violations after its last pass (5_2_route.json,
                   detailedroute__route__drc_errors)
  antenna_violations   the router's antenna check: violating nets plus pins (5_2_route.json)
  drc_violations   their sum (row flow_drc)
  cells, area_um2, utilisation_pct   the final design's instances, their area and the core's
                   utilisation (6_report.json, finish__design__instance__*)
  flip_flops       flip-flop instances in the final netlist (6_final.v: cells named DFF*)
  flow_minutes     the run's time
and writes flow_report.json with the same keys. Any missing file, key or line raises (exit 1)."""
import json
import re
import sys
import time
from pathlib import Path

STA_LINE = re.compile(r"^sta (setup_ws|hold_ws) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", re.M)


class ReportError(Exception):
    pass


def sta_slacks(text, where):
    got = dict((k, float(v)) for k, v in STA_LINE.findall(text))
    if set(got) != {"setup_ws", "hold_ws"}:
        raise ReportError(f"{where}: no 'sta setup_ws' and 'sta hold_ws' lines")
    return got


def metric(data, key, where):
    if key not in data:
        raise ReportError(f"{where}: no {key}")
    return float(data[key])


def flip_flops(verilog):
    return len(re.findall(r"^\s*DFF\w+\s+\S+\s*\(", verilog, re.M))


def figures(out):
    out = Path(out)
    base = "asap7/rotrak_ctrl/base"
    logs, res = out / "orfs/logs" / base, out / "orfs/results" / base

    def read(p):
        if not p.is_file():
            raise ReportError(f"missing {p}")
        return p.read_text()
    slow = sta_slacks(read(out / "sta_slow.log"), "sta_slow.log")
    fast = sta_slacks(read(out / "sta_fast.log"), "sta_fast.log")
    route = json.loads(read(logs / "5_2_route.json"))
    fin = json.loads(read(logs / "6_report.json"))
    f = {"setup_slack_ps": slow["setup_ws"], "hold_slack_ps": fast["hold_ws"],
         "setup_slack_fast_ps": fast["setup_ws"], "hold_slack_slow_ps": slow["hold_ws"],
         "drc_router": int(metric(route, "detailedroute__route__drc_errors", "5_2_route.json")),
         "antenna_violations": int(metric(route, "detailedroute__antenna__violating__nets",
                                          "5_2_route.json")
                                   + metric(route, "detailedroute__antenna__violating__pins",
                                            "5_2_route.json")),
         "cells": int(metric(fin, "finish__design__instance__count__stdcell", "6_report.json")),
         "area_um2": metric(fin, "finish__design__instance__area__stdcell", "6_report.json"),
         "utilisation_pct": 100 * metric(fin, "finish__design__instance__utilization__stdcell",
                                         "6_report.json"),
         "flip_flops": flip_flops(read(res / "6_final.v"))}
    f["drc_violations"] = f["drc_router"] + f["antenna_violations"]
    if f["flip_flops"] == 0:
        raise ReportError("6_final.v: no flip-flop found")
    return f


def main(out, t0):
    f = figures(out)
    f["flow_minutes"] = (time.time() - float(t0)) / 60
    Path(out, "flow_report.json").write_text(json.dumps(f, indent=1) + "\n")
    for k, v in f.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except (ReportError, OSError, ValueError, IndexError, json.JSONDecodeError) as e:
        print(f"flow report: {e}", file=sys.stderr)
        sys.exit(1)
