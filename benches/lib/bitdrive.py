"""The code and enable bits of every deck, driven as a logic cell drives them.

Each bit (band b0..b4, pump c0..c5, trim r0..r4, nsel, inj_en, bias_en, cal_en, fmid/flo/fhi,
rstb) is a PWL or DC source with finite edges behind the output resistance of a kit logic
cell's driver, never an ideal source on the pin (specification, section 11: clocks and data
through a real source impedance with real edges):

    V<pin> <pin>_drv 0 <spec>
    R<pin>_drv <pin>_drv <pin> <R>

R is the output resistance of the kit's BUFx2_ASAP7_75t_R (the buffer that drives a bus from
the logic into an analog block), measured at the deck's corner from the kit's cell netlist
(its extracted transistors and wires): two operating points a side, 1 uA drawn from an output
held high and pushed into one held low, R = the larger of the two slopes (the weaker side, so
the coupling of the ring's edges into a bit is not understated). A resistor in place of the
cell itself: the cost of a time point is the device count (about 91 % of the time in BSIM-CMG's
load, tool notes), and 25 buffers would add 150 devices to the core's 384; the bits are static
within a run but at their edges, where the resistor's RC with the pin's load gives the edge.

The reference (the core's `ref` pin) is driven the same way by a clock buffer, the kit's
BUFx4f_ASAP7_75t_R (CLOCK_CELL; the kit has no cell named as a clock buffer, and BUFx4f is its
fast-edge buffer of the size a single clock input takes), its resistance measured the same way
(`resistance(..., cell=CLOCK_CELL)`), specification section 2.

`resistance` measures once per header and cell in a process (the deck in WORK/bitdrive/ or
WORK/bitdrive_CELL/) and fails when the cell, its output levels or the slopes are not as
expected.
"""
from __future__ import annotations

import os
import re
import threading

from . import spice

CELL = "BUFx2_ASAP7_75t_R"
CLOCK_CELL = "BUFx4f_ASAP7_75t_R"   # the reference's driver
I_TEST = 1e-6            # current drawn from / pushed into the output for the slope, A
R_RANGE = (100.0, 100e3)  # a driver's resistance outside this is a failed measurement, ohm
LEVEL_TOL = 5e-3         # an unloaded output within this of its rail, V

_CACHE: dict[tuple, float] = {}
_LOCK = threading.Lock()


class DriveError(spice.SimError):
    """The driver's resistance could not be measured."""


def kit_netlist():
    """The kit's cell netlist (tool notes: $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DriveError("PDK_ROOT is not set: the kit's cell netlist can't be found")
    path = os.path.join(root, "asap7", "netlist", "asap7sc7p5t_28_R.sp")
    if not os.path.isfile(path):
        raise DriveError(f"no kit cell netlist {path}")
    return path


def cell_text(netlist_text, cell=CELL):
    """The cell's .subckt and the parasitic sub-circuits it calls, for ngspice with the kit's
    OSDI devices: transistor lines M... become N... (OSDI instances start with N) with their
    L and nfin only, and the extractor's $-annotations are dropped."""
    lines = netlist_text.splitlines()
    start = next((i for i, ln in enumerate(lines)
                  if re.match(r"\*\s*Design:\s*" + re.escape(cell) + r"\s*$", ln)), None)
    if start is None:
        raise DriveError(f"the kit netlist has no cell {cell}")
    top = next((i for i in range(start, len(lines))
                if re.match(r"\.subckt\s+" + re.escape(cell) + r"\s", lines[i], re.I)), None)
    end = None if top is None else next(
        (i for i in range(top, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise DriveError(f"the kit netlist's {cell} has no .ends")
    out = []
    for ln in lines[start:end + 1]:
        ln = ln.split(" $", 1)[0].rstrip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+") and not ln[1:].strip():
            continue
        if ln[0] in "Mm":
            w = ln.split()
            keep = [x for x in w[6:] if x.lower().startswith(("l=", "nfin="))]
            ln = "N" + " ".join(w[:6] + keep)[1:]
        out.append(ln)
    if not any(ln.startswith("N") for ln in out):
        raise DriveError(f"the kit netlist's {cell} holds no transistor")
    return "\n".join(out) + "\n"


def measure_deck(header, cellfile, cell=CELL):
    """Two buffers a side: A high (output held by the pull-up) and A low (pull-down), one of each
    loaded by I_TEST."""
    return f"""* bit driver: output resistance of {cell} (written by benches/lib/bitdrive.py)
.include {header}
.include {cellfile}
Vdd vdd 0 {{vdd}}
Vhi ahi 0 {{vdd}}
Xh0 0 vdd ahi yh0 {cell}
Xh1 0 vdd ahi yh1 {cell}
Ih1 yh1 0 DC {I_TEST:.3e}
Xl0 0 vdd 0 yl0 {cell}
Xl1 0 vdd 0 yl1 {cell}
Il1 0 yl1 DC {I_TEST:.3e}
.control
set num_threads=1
op
print v(vdd) v(yh0) v(yh1) v(yl0) v(yl1)
.endc
.end
"""


def parse(text):
    """(R up, R down) in ohm from the printed operating point; checks the unloaded levels."""
    vals = {}
    for ln in text.splitlines():
        m = re.match(r"^\s*v\((vdd|yh0|yh1|yl0|yl1)\)\s*=\s*([-+0-9.eE]+)\s*$", ln.strip().lower())
        if m:
            vals[m.group(1)] = float(m.group(2))
    missing = [k for k in ("vdd", "yh0", "yh1", "yl0", "yl1") if k not in vals]
    if missing:
        raise DriveError("bit driver: no printed value of " + ", ".join(missing))
    if abs(vals["yh0"] - vals["vdd"]) > LEVEL_TOL or abs(vals["yl0"]) > LEVEL_TOL:
        raise DriveError(f"bit driver: unloaded outputs {vals['yh0']:.4f} / {vals['yl0']:.4f} V, "
                         f"not at the rails (vdd {vals['vdd']:.4f} V)")
    r_up = (vals["yh0"] - vals["yh1"]) / I_TEST
    r_dn = (vals["yl1"] - vals["yl0"]) / I_TEST
    for what, r in (("pull-up", r_up), ("pull-down", r_dn)):
        if not R_RANGE[0] <= r <= R_RANGE[1]:
            raise DriveError(f"bit driver: {what} resistance {r:.4g} ohm outside {R_RANGE}")
    return r_up, r_dn


def resistance(work, header=None, log=None, cell=CELL):
    """The source resistance of `cell` (the bits' CELL or the reference's CLOCK_CELL) at the
    corner of `header` (default $SIGNOFF_HEADER), ohm: measured once per header and cell in this
    process, in WORK/bitdrive/ (CELL) or WORK/bitdrive_<cell>/."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise DriveError("no header: SIGNOFF_HEADER is not set")
    with _LOCK:
        if (header, cell) in _CACHE:
            return _CACHE[(header, cell)]
        folder = os.path.join(work, "bitdrive" if cell == CELL else f"bitdrive_{cell}")
        os.makedirs(folder, exist_ok=True)
        cellfile = os.path.join(folder, cell + ".sp")
        with open(cellfile, "w") as f:
            f.write(f"* {cell} from {kit_netlist()} (benches/lib/bitdrive.py, cell_text)\n")
            f.write(cell_text(open(kit_netlist(), errors="replace").read(), cell))
        deck = os.path.join(folder, "bitdrive.sp")
        with open(deck, "w") as f:
            f.write(measure_deck(header, cellfile, cell))
        r_up, r_dn = parse(spice.run(deck))
        r = max(r_up, r_dn)
        if log:
            what = "the bits are" if cell == CELL else "the reference is"
            log(f"driver {cell}: {r_up:.0f} ohm pull-up, {r_dn:.0f} ohm pull-down; {what} "
                f"driven through {r:.0f} ohm")
        _CACHE[(header, cell)] = r
        return r


def source(pin, spec, r):
    """The deck lines that drive `pin` with the SPICE source spec `spec` (a DC value or a PWL
    with finite edges) through r ohm."""
    if not r > 0:
        raise DriveError(f"{pin}: no source resistance ({r})")
    return f"V{pin} {pin}_drv 0 {spec}\nR{pin}_drv {pin}_drv {pin} {r:.1f}"


def bus(value, n, prefix, r, high):
    """A control bus prefix0..prefix{n-1} from an integer code: bit i high is `high` (a source
    spec: a level or a PWL edge), low is 0, each through r ohm."""
    return "\n".join(source(f"{prefix}{i}", high if (value >> i) & 1 else "0", r)
                     for i in range(n))
