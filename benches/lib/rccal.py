"""The filter's time-constant calibration as the chip runs it: a 5-bit SAR on the replica `rc_cal`.

The sequencer (rtl/rotrak_ctrl.sv) raises cal_en and then, MSB first, sets the next bit of rtrim,
waits two or more reference cycles and keeps the bit if cal_q = 1 ("the replica's time constant is
shorter than its target: a larger code is needed"). Here each step is one short transistor
transient of rc_cal alone (the cell from $SIGNOFF_NETLIST, the corner from $SIGNOFF_HEADER) with the
candidate code on r0..r4 and the 250 MHz reference as the chip gives it to rc_cal: a source with
20 ps edges (low at t = 0, first rising edge at T_FIRST_RISE) through the clock buffer's measured
output resistance (bitdrive.CLOCK_CELL) onto the core's input buffer refbuf, whose side branch
refs drives rc_cal (circuits/rotrak_core.sp), so that the buffer's rise and fall delays are in the
half period that the replica times. en starts low, as the sequencer leaves cal_en from its reset,
so that the operating point has the latch in its reset state (q = 0: circuits/rc_cal.sp, NSR),
and rises at T_EN_RISE through the bit driver's measured output resistance (bitdrive.CELL); with a
held-high en the latch's two held-low inputs leave it at its metastable point in the operating
point (docs/failures/rc-cal-latch-power-up.md). The threshold settles within T_FIRST_RISE -
T_EN_RISE (4.1 of its 1.44 ns time constants) before the first edge and 9.6 by the deciding one.
The first rising edge decides on the replica as the operating point left it (charged, the code
change in the chip), the next two on full reference cycles with the candidate code, as the
logic's two-cycle wait does; q is read 1 ns after the third rising edge, where the interface says
it is valid. The replica's voltage and the threshold at the middle of that edge are recorded too
(q flips where the replica is 0.2 to 0.7 mV below the threshold there, over the four corners).
Nothing here reads rscale or cscale: the corner reaches the decision only through the netlist's
devices.

Cost: five transients of 15.5 ns of a 35-device cell and the 6-device buffer, 4 to 6 s each.

    code = run_calibration(work_dir, header, netlist, vdd)   # an int; code.steps holds the record

supply_current(work_dir, header, netlist, vdd, en, ref, code) gives the cell's supply current with en
and the reference held or running (the filter bench prints the en = 0 figures), the reference
reaching it as in the SAR's decks (ref_drive).
"""
import sys
from pathlib import Path

import numpy as np

from . import bitdrive, spice

TREF = 4e-9
EDGE = 20e-12
T_EN_RISE = 0.1e-9                # en rises here (low in the operating point: the latch reset)
T_FIRST_RISE = 6e-9               # first rising edge of the reference
N_RISES = 3                       # the decision read is the one at the third rising edge
T_READ_AFTER = 1e-9               # q is read this long after that edge
TSTEP_MAX = 2e-12
BITS = 5


class Calibration(int):
    """The calibrated code (an int) with the record of its SAR steps in .steps."""

    def __new__(cls, code, steps):
        obj = int.__new__(cls, code)
        obj.steps = steps
        return obj


def decision_time():
    return T_FIRST_RISE + (N_RISES - 1) * TREF


def stop_time():
    """A step's stop time: 0.5 ns after the read (the deck's and the check's one value)."""
    return decision_time() + T_READ_AFTER + 0.5e-9


def num(x):
    """A time or level as a deck writes it: 11 significant digits, so that the value ngspice
    reads is the one the checks compare (spice.check_reached: within 1e-6 of it)."""
    return f"{x:.10e}"


def ref_drive(rref, vspec, supply="vdd"):
    """The reference as the core's pin gets it, onto rc_cal's ref input `refs`: the source spec
    vspec through rref ohm (the clock buffer's measured output resistance) onto the pin `ref`
    (with its wire), then the core's input buffer refbuf, whose side branch refs drives rc_cal
    (circuits/rotrak_core.sp). refbuf's supply is the node `supply` (a node of its own where a
    deck measures rc_cal's supply current on vdd)."""
    if not rref > 0:
        raise spice.SimError(f"rc_cal deck: no reference source resistance ({rref!r})")
    return (f"Vref ref_drv 0 {vspec}\n"
            f"Rref_drv ref_drv ref {rref:.1f}\n"
            "Cw_ref ref 0 {cwire}\n"
            f"Xrb {supply} 0 ref refc refs refbuf\n"
            "Cw_refs refs 0 {cwire}\n")


def deck_text(header, netlist, vdd, code, data_name, rref, rdrv):
    """One SAR step's deck: rc_cal with `code`, en from 0 rising at T_EN_RISE through rdrv ohm
    (the bit driver's resistance), the reference from t = 0 through rref ohm onto refbuf, rc_cal
    on its branch refs (as in rotrak_core)."""
    tstop = stop_time()
    bits = "".join(f"Vr{i} r{i} 0 {vdd * ((code >> i) & 1):.6f}\n" for i in range(BITS))
    # PULSE(v1 v2 delay rise fall width period): low until T_FIRST_RISE
    high = TREF / 2 - EDGE
    pulse = (f"PULSE(0 {vdd:.6f} {num(T_FIRST_RISE - EDGE / 2)} {num(EDGE)} {num(EDGE)} "
             f"{num(high)} {num(TREF)})")
    en = bitdrive.source("en", f"PWL(0 0 {num(T_EN_RISE - EDGE / 2)} 0 "
                               f"{num(T_EN_RISE + EDGE / 2)} {vdd:.6f})", rdrv)
    return f"""* rc_cal SAR step, code {code}
.include {header}
.include {netlist}
Vdd vdd 0 {vdd:.6f}
{en}
{ref_drive(rref, pulse)}{bits}Xrc vdd 0 vbn en refs r0 r1 r2 r3 r4 q rc_cal
Rvbn vbn 0 1e6
.control
set num_threads=1
set wr_singlescale
option method=trap
tran 1p {num(tstop)} 0 {num(TSTEP_MAX)}
wrdata {data_name} v(q) v(xrc.c) v(xrc.vth) v(ref)
quit
.endc
.end
"""


def read_step(path):
    rows = []
    for ln in Path(path).read_text().splitlines():
        parts = ln.split()
        if len(parts) != 5:
            continue
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            continue
    if not rows:
        raise spice.SimError(f"no data in {path}")
    d = np.array(rows)
    return d[:, 0], d[:, 1], d[:, 2], d[:, 3]


def step(work_dir, header, netlist, vdd, code, tag, rref, rdrv):
    """Run one SAR step; return (q, vcap and vth at the middle of the deciding edge)."""
    work = Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{tag}.sp"
    data = f"{tag}.dat"
    deck.write_text(deck_text(header, netlist, vdd, code, data, rref, rdrv))
    spice.run(str(deck))
    t, q, vc, vth = read_step(work / data)
    (work / data).unlink()          # waveform text, read: benches keep no waveforms
    td = decision_time()
    tread = td + T_READ_AFTER
    spice.check_reached(t, stop_time(), f"rc_cal step {tag}")
    qv = float(np.interp(tread, t, q))
    if 0.2 * vdd < qv < 0.8 * vdd:
        raise spice.SimError(f"rc_cal step {tag}: q = {qv:.3f} V is not a logic level at {tread:.3e} s")
    # the replica and the threshold at the middle of the deciding edge
    return int(qv > vdd / 2), float(np.interp(td, t, vc)), float(np.interp(td, t, vth))


def sar(decide, bits=BITS):
    """The sequencer's SAR, MSB first: for each bit set it on the code found so far, ask
    decide(code) -> (q, info), keep the bit if q = 1. Returns (code, steps); each step is a dict
    with step, code (the trial), q, keep and the entries of info. Pure: decide does the work."""
    code = 0
    steps = []
    for n, bit in enumerate(range(bits - 1, -1, -1)):
        trial = code | (1 << bit)
        q, info = decide(trial, n)
        if q not in (0, 1):
            raise ValueError(f"decision {q!r} is not 0 or 1")
        if q:
            code = trial
        steps.append(dict(step=n, code=trial, q=int(q), keep=bool(q), **info))
    return code, steps


def run_calibration(work_dir, header, netlist, vdd):
    """The 5-bit SAR on rc_cal at the corner of header and netlist (one transient a step).

    Returns the code (a Calibration, i.e. an int with .steps: one dict per step with step, code,
    q, keep, vcap_v, vth_v). The reference's source resistance is the clock buffer's and en's
    the bit driver's, each measured at the corner (bitdrive.resistance)."""
    rdrv = bitdrive.resistance(str(work_dir), header)
    rref = bitdrive.resistance(str(work_dir), header, cell=bitdrive.CLOCK_CELL)

    def decide(trial, n):
        q, vcap, vth = step(work_dir, header, netlist, vdd, trial, f"sar{n}_code{trial}", rref,
                            rdrv)
        return q, dict(vcap_v=vcap, vth_v=vth)
    code, steps = sar(decide)
    return Calibration(code, steps)


def supply_current(work_dir, header, netlist, vdd, en, ref, code=0):
    """Supply current of rc_cal (A) with en = 0 or 1 and ref held low (ref = 0), held high (1) or
    running at 250 MHz ('run'), the reference through the clock buffer's resistance (measured at
    the corner) onto refbuf as in the SAR's decks (ref_drive; refbuf on a supply of its own, so
    that i(Vdd) is rc_cal's alone). Transient: the supplies ramp up in 1 ns, one reference pulse
    with en = 1 sets the output latch (3 to 5 ns), then en and ref take their levels from 8 ns;
    the current is averaged over 32 to 40 ns (two reference cycles when it runs)."""
    rref = bitdrive.resistance(str(work_dir), header, cell=bitdrive.CLOCK_CELL)
    work = Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    tag = f"idd_en{en}_ref{ref}_code{code}"
    bits = "".join(f"Vr{i} r{i} 0 {vdd * ((code >> i) & 1):.6f}\n" for i in range(BITS))
    v = f"{vdd:.6f}"
    ven = f"PWL(0 0 1n {v} 8n {v} 8.02n {vdd * en:.6f})"
    if ref == "run":
        vref = (f"PULSE(0 {v} {num(8e-9 + TREF / 2)} {num(EDGE)} {num(EDGE)} "
                f"{num(TREF / 2 - EDGE)} {num(TREF)})")
    else:
        vref = f"PWL(0 0 3n 0 3.02n {v} 5n {v} 5.02n 0 8n 0 8.02n {vdd * ref:.6f})"
    t0, t1 = 32e-9, 40e-9
    deck = work / f"{tag}.sp"
    data = f"{tag}.dat"
    deck.write_text(f"""* rc_cal supply current, en = {en}, ref = {ref}, code {code}
.include {header}
.include {netlist}
Vdd vdd 0 PWL(0 0 1n {v})
Vdd_ref vdd_ref 0 PWL(0 0 1n {v})
Ven en 0 {ven}
{ref_drive(rref, vref, "vdd_ref")}{bits}Xrc vdd 0 vbn en refs r0 r1 r2 r3 r4 q rc_cal
Rvbn vbn 0 1e6
.control
set num_threads=1
set wr_singlescale
tran 1p {num(t1)} 0 {num(TSTEP_MAX)}
wrdata {data} i(Vdd)
quit
.endc
.end
""")
    spice.run(str(deck))
    rows = []
    for ln in (work / data).read_text().splitlines():
        parts = ln.split()
        if len(parts) == 2:
            try:
                rows.append([float(x) for x in parts])
            except ValueError:
                pass
    if not rows:
        raise spice.SimError(f"no data in {work / data}")
    d = np.array(rows)
    spice.check_reached(d[:, 0], t1, f"rc_cal supply current {tag}")
    w = d[:, 0] >= t0
    return -float(np.trapezoid(d[w, 1], d[w, 0]) / (d[w, 0][-1] - d[w, 0][0]))


def drive_params(folder, header):
    """The text of refdrv.sp for the block deck benches/blocks/rc_cal.sp: `.param rref` (the
    clock buffer's output resistance, bitdrive.CLOCK_CELL) and `.param rdrv` (the bit driver's,
    bitdrive.CELL), each measured at the corner of `header` in folder/bitdrive*/."""
    rref = bitdrive.resistance(str(folder), header, cell=bitdrive.CLOCK_CELL)
    rdrv = bitdrive.resistance(str(folder), header)
    return ("* refdrv.sp: generated by benches/lib/rccal.py (drive_params) from the corner of\n"
            f"* {header}: the drivers' output resistances, measured (benches/lib/bitdrive.py)\n"
            f".param rref={rref:.1f} rdrv={rdrv:.1f}\n")


def main(argv):
    """`python -m benches.lib.rccal refdrv SCRATCH`: write SCRATCH/refdrv.sp from SCRATCH/header.sp
    (the block deck's drivers, measured at that corner). Exits non-zero on any failure."""
    if len(argv) != 2 or argv[0] != "refdrv":
        print("usage: python -m benches.lib.rccal refdrv SCRATCH", file=sys.stderr)
        return 2
    folder = Path(argv[1]).resolve()
    header = folder / "header.sp"
    if not header.is_file():
        print(f"rccal refdrv: no {header}", file=sys.stderr)
        return 1
    try:
        text = drive_params(folder, str(header))
    except spice.SimError as e:
        print(f"rccal refdrv: {e}", file=sys.stderr)
        return 1
    (folder / "refdrv.sp").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
