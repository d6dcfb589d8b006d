"""tools/draw_layout.py: the report's parsing and the caption (no klayout: nothing is drawn)."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import draw_layout  # noqa: E402

GOOD = {"cells": 1234, "area_um2": 456.78, "utilisation_pct": 61.25}


def write(tmp_path, rep):
    p = tmp_path / "report.json"
    p.write_text(json.dumps(rep))
    return p


def test_good_report_and_caption(tmp_path):
    rep = draw_layout.read_report(write(tmp_path, dict(GOOD, other="kept out")))
    assert rep == {"cells": 1234, "area_um2": 456.78, "utilisation_pct": 61.25}
    assert isinstance(rep["cells"], int)
    assert draw_layout.caption(rep, "rotrak_ctrl") == \
        "rotrak_ctrl: 1234 cells, 456.8 um^2, utilisation 61.2 %"
    # a whole count written as a float is taken as the count
    assert draw_layout.read_report(write(tmp_path, dict(GOOD, cells=77.0)))["cells"] == 77


@pytest.mark.parametrize("key", draw_layout.KEYS)
def test_missing_key_raises(tmp_path, key):
    rep = dict(GOOD)
    del rep[key]
    with pytest.raises(draw_layout.ReportError, match=key):
        draw_layout.read_report(write(tmp_path, rep))


@pytest.mark.parametrize("key,value", [
    ("cells", "1234"), ("cells", None), ("cells", True), ("cells", 12.5), ("cells", -1),
    ("area_um2", "456"), ("area_um2", 0), ("area_um2", -3.0),
    ("utilisation_pct", 0.0), ("utilisation_pct", 101.0), ("utilisation_pct", [61.0]),
])
def test_bad_value_raises(tmp_path, key, value):
    with pytest.raises(draw_layout.ReportError, match=key):
        draw_layout.read_report(write(tmp_path, dict(GOOD, **{key: value})))


def test_not_an_object_or_not_json_raises(tmp_path):
    with pytest.raises(draw_layout.ReportError):
        draw_layout.read_report(write(tmp_path, [GOOD]))
    p = tmp_path / "garbled.json"
    p.write_text('{"cells": 12, "area_um2"')
    with pytest.raises(json.JSONDecodeError):
        draw_layout.read_report(p)
    with pytest.raises(FileNotFoundError):
        draw_layout.read_report(tmp_path / "none.json")


def test_image_size():
    # the long side at max_px, the other from the aspect ratio, in both orders
    assert draw_layout.image_size(2.0, 1.0, 800) == (800, 400)
    assert draw_layout.image_size(1.0, 2.0, 800) == (400, 800)
    assert draw_layout.image_size(34.3, 37.7, 800) == (728, 800)
    with pytest.raises(ValueError):
        draw_layout.image_size(0.0, 1.0)
