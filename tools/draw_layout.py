"""Picture of a routed block: tools/draw_layout.py GDS LYP_OR_NONE REPORT_JSON OUT_PNG.

Draws the GDS's top cell through KLayout's Python module (run it with $PYTHON_EXE, which has
klayout; the project's .venv has not) as a LayoutView in batch: the layer properties file gives
the colours and fills (NONE: each layer of the GDS with KLayout's default properties), every level
of the hierarchy is drawn, and the view is fitted to the cell with a margin below it for the
caption. The caption line gives the cell count, the area (um^2) and the utilisation (%) from the
report JSON (keys cells, area_um2, utilisation_pct); a missing key or a value that is not a number
in range raises ReportError, so that no picture carries a made-up caption. ORFS's asap7.lyp
(platforms/asap7/KLayout) draws every layer hollow in pale colours, so its picture is faint; NONE
gives KLayout's own stippled colours, the more legible picture of a routed block. The picture is
MAX_PX pixels on its long side (the other side from the cell's aspect ratio); where the PNG comes
out over MAX_BYTES it is drawn again 0.8 times as large, down to MIN_PX, and the tool raises if it
is still too large or was not written.

Functions: read_report(path) -> dict, caption(report, name) -> str, image_size(w, h, max_px)
-> (int, int), draw(gds, lyp, png, report, max_px) -> (int, int, str), main(argv) -> int. Only
draw imports klayout, so the report's parsing runs (and is tested) without it. The caption names
the GDS's top cell.
"""
import json
import math
import os
import sys

# 800 px and 300 kB: a picture for the project's docs, small enough to keep in the repository
# (ORFS's asap7 gcd, 430 cells, comes out 732 x 800 px and about 200 to 240 kB); below 400 px a
# routed block's rows no longer show
MAX_PX = 800
MIN_PX = 400
MAX_BYTES = 300_000
# the margin around the cell (fraction of its larger side) and the strip under it for the caption
MARGIN = 0.04
CAPTION_STRIP = 0.10

# a layer covering more than this share of the cell's box is drawn as frames only (_tidy_layers):
# in ORFS's asap7 gcd the die-area layer covers 100 % and the cells' boundaries 74 %, while the
# densest device or metal layer (gate) covers 28 % and M1 20 %
COVER_FRAC = 0.5

KEYS = ("cells", "area_um2", "utilisation_pct")


class ReportError(ValueError):
    """The report JSON lacks a key or holds a value that is not a figure."""


def _number(rep, key):
    if key not in rep:
        raise ReportError(f"report has no '{key}' (keys: {sorted(rep)})")
    v = rep[key]
    # bool is an int in Python: a true/false is no figure
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ReportError(f"report's '{key}' is not a finite number: {v!r}")
    return v


def read_report(path):
    """The report's figures {cells: int, area_um2: float, utilisation_pct: float} from its JSON.

    Raises ReportError on a missing key, a non-number, a fractional or negative cell count, an
    area <= 0, or a utilisation outside 0..100 %; OSError / json errors on an unreadable file."""
    with open(path) as f:
        rep = json.load(f)
    if not isinstance(rep, dict):
        raise ReportError(f"report {path} is not a JSON object")
    cells = _number(rep, "cells")
    if cells != int(cells) or cells < 0:
        raise ReportError(f"report's 'cells' is not a whole count: {cells!r}")
    area = _number(rep, "area_um2")
    if area <= 0:
        raise ReportError(f"report's 'area_um2' is not positive: {area!r}")
    util = _number(rep, "utilisation_pct")
    if not 0 < util <= 100:
        raise ReportError(f"report's 'utilisation_pct' is not within 0..100 %: {util!r}")
    return {"cells": int(cells), "area_um2": float(area), "utilisation_pct": float(util)}


def caption(report, name):
    """One caption line: '<name>: <cells> cells, <area> um^2, utilisation <util> %'."""
    return (f"{name}: {report['cells']} cells, {report['area_um2']:.1f} um^2, "
            f"utilisation {report['utilisation_pct']:.1f} %")


def image_size(w, h, max_px=MAX_PX):
    """Pixel size (width, height) for a view of w x h (any unit): the long side max_px."""
    if not (w > 0 and h > 0):
        raise ValueError(f"view has no extent: {w} x {h}")
    if w >= h:
        return max_px, max(1, round(max_px * h / w))
    return max(1, round(max_px * w / h)), max_px


def _tidy_layers(lv, layout, top, box):
    """Hide layers that hold only texts (pin labels: at 800 px they are a grey smear) and draw
    hollow, frame only, each layer that covers more than COVER_FRAC of the cell's box (the die
    area, the cells' boundaries: their fill would lie over the devices and wires)."""
    import klayout.db as kdb

    whole = top.bbox().area()
    it = lv.begin_layers()
    while not it.at_end():
        lp = it.current()
        li = lp.layer_index()
        if li >= 0 and layout.is_valid_layer(li):
            shapes = kdb.Region(top.begin_shapes_rec(li))
            texts = kdb.Texts(top.begin_shapes_rec(li))
            if shapes.is_empty() and not texts.is_empty():
                lp.visible = False
                lv.set_layer_properties(it, lp)
            elif not shapes.is_empty() and shapes.merged().area() > COVER_FRAC * whole:
                lp.dither_pattern = 1   # KLayout's pattern 1: hollow
                lv.set_layer_properties(it, lp)
        it.next()


def draw(gds, lyp, png, report, max_px=MAX_PX):
    """Draw the GDS's top cell (lyp: layer properties file or None) into png with the caption of
    `report` (read_report's dict) under it; returns (width, height, caption). Raises RuntimeError
    when the GDS has no single top cell or no shapes, or the PNG is missing or too large."""
    import klayout.db as kdb
    import klayout.lay as klay

    lv = klay.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.set_config("text-visible", "false")
    lv.set_config("ruler-color", "#000000")
    ci = lv.load_layout(gds, True)
    layout = lv.cellview(ci).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{gds}: {len(tops)} top cells, want 1")
    top = tops[0]
    box = top.dbbox()
    if box.empty():
        raise RuntimeError(f"{gds}: top cell {top.name} has no shapes")
    if lyp:
        lv.load_layer_props(lyp)
    else:
        lv.add_missing_layers()
    lv.max_hier()
    _tidy_layers(lv, layout, top, box)
    text = caption(report, top.name)

    side = max(box.width(), box.height())
    m = MARGIN * side
    strip = CAPTION_STRIP * side
    view = kdb.DBox(box.left - m, box.bottom - m - strip, box.right + m, box.top + m)
    # the caption: a ruler annotation with no line drawn, its label at the middle of the strip
    ant = klay.Annotation()
    y = box.bottom - m - 0.5 * strip
    ant.p1 = kdb.DPoint(box.left, y)
    ant.p2 = kdb.DPoint(box.right, y)
    ant.fmt = text
    ant.fmt_x = ""
    ant.fmt_y = ""
    ant.style = klay.Annotation.StyleLine
    ant.outline = klay.Annotation.OutlineDiag
    ant.main_position = klay.Annotation.PositionCenter
    lv.insert_annotation(ant)

    px = max_px
    while True:
        wpx, hpx = image_size(view.width(), view.height(), px)
        if os.path.exists(png):
            os.remove(png)
        lv.save_image_with_options(png, wpx, hpx, 0, 0, 0, view, False)
        if not os.path.isfile(png):
            raise RuntimeError(f"{png} was not written")
        size = os.path.getsize(png)
        if size <= MAX_BYTES:
            return wpx, hpx, text
        if round(0.8 * px) < MIN_PX:
            os.remove(png)   # no picture over the limit is left behind
            raise RuntimeError(f"{png} is {size} bytes at {wpx} x {hpx} px, over {MAX_BYTES}")
        px = round(0.8 * px)


def main(argv):
    if len(argv) != 5:
        print("usage: draw_layout.py GDS LYP_OR_NONE REPORT_JSON OUT_PNG", file=sys.stderr)
        return 2
    gds, lyp, rep_path, png = argv[1:]
    lyp = None if lyp.upper() == "NONE" else lyp
    for p in (gds, lyp):
        if p is not None and not os.path.isfile(p):
            raise FileNotFoundError(p)
    rep = read_report(rep_path)
    w, h, text = draw(gds, lyp, png, rep)
    print(f"{png}: {w} x {h} px, {os.path.getsize(png)} bytes; {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
