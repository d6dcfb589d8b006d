"""The filter's time-constant calibration as the chip runs it: a 5-bit SAR on the replica `rc_cal`.

The sequencer (rtl/rotrak_ctrl.sv) raises cal_en and then, MSB first, sets the next bit of rtrim,
waits two or more reference cycles and keeps the bit if cal_q = 1 ("the replica's time constant is
shorter than its target: a larger code is needed"). Here each step is one short transistor
transient of rc_cal alone (the cell from $SIGNOFF_NETLIST, the corner from $SIGNOFF_HEADER) with the
candidate code on r0..r4, en = vdd and the 250 MHz reference as the chip gives it to rc_cal: a
source with 20 ps edges (low at t = 0, first rising edge at 2 ns) through the clock buffer's
measured output resistance (bitdrive.CLOCK_CELL) onto the core's input buffer refbuf, whose side
branch refs drives rc_cal (circuits/rotrak_core.sp), so that the buffer's rise and fall delays
are in the half period that the replica times: the first rising edge decides on the replica as the operating point left it
(charged, the code change in the chip), the next two on full reference cycles with the candidate
code, as the logic's two-cycle wait does; q is read 1 ns after the third rising edge (10 ns), where
the interface says it is valid. The replica's voltage and the threshold at the middle of that edge
are recorded too (q flips where the replica is 0.2 to 0.7 mV below the threshold there, over the
four corners). Nothing here reads rscale or cscale: the corner reaches the decision only through
the netlist's devices.

Cost: five transients of 11.5 ns of a 33-device cell and the 6-device buffer, 3 to 4 s each.

    code = run_calibration(work_dir, header, netlist, vdd)   # an int; code.steps holds the record

supply_current(work_dir, header, netlist, vdd, en, ref, code) gives the cell's supply current with en
and the reference held or running (the filter bench prints the en = 0 figures).
"""
from pathlib import Path

import numpy as np

from . import bitdrive, spice

TREF = 4e-9
EDGE = 20e-12
T_FIRST_RISE = 2e-9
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


def deck_text(header, netlist, vdd, code, data_name, rref):
    """One SAR step's deck: rc_cal with `code`, en = vdd, the reference from t = 0 through rref
    ohm onto refbuf, rc_cal on its branch refs (as in rotrak_core)."""
    if not rref > 0:
        raise spice.SimError(f"rc_cal deck: no reference source resistance ({rref!r})")
    tstop = stop_time()
    bits = "".join(f"Vr{i} r{i} 0 {vdd * ((code >> i) & 1):.6f}\n" for i in range(BITS))
    # PULSE(v1 v2 delay rise fall width period): low until T_FIRST_RISE
    high = TREF / 2 - EDGE
    return f"""* rc_cal SAR step, code {code}
.include {header}
.include {netlist}
Vdd vdd 0 {vdd:.6f}
Ven en 0 {vdd:.6f}
Vref ref_drv 0 PULSE(0 {vdd:.6f} {num(T_FIRST_RISE - EDGE / 2)} {num(EDGE)} {num(EDGE)} {num(high)} {num(TREF)})
Rref_drv ref_drv ref {rref:.1f}
Cw_ref ref 0 {{cwire}}
Xrb vdd 0 ref refc refs refbuf
Cw_refs refs 0 {{cwire}}
{bits}Xrc vdd 0 vbn en refs r0 r1 r2 r3 r4 q rc_cal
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


def step(work_dir, header, netlist, vdd, code, tag, rref):
    """Run one SAR step; return (q, vcap and vth at the middle of the deciding edge)."""
    work = Path(work_dir)
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{tag}.sp"
    data = f"{tag}.dat"
    deck.write_text(deck_text(header, netlist, vdd, code, data, rref))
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
    q, keep, vcap_v, vth_v). The reference's source resistance is the clock buffer's, measured
    at the corner (bitdrive.resistance)."""
    rref = bitdrive.resistance(str(work_dir), header, cell=bitdrive.CLOCK_CELL)

    def decide(trial, n):
        q, vcap, vth = step(work_dir, header, netlist, vdd, trial, f"sar{n}_code{trial}", rref)
        return q, dict(vcap_v=vcap, vth_v=vth)
    code, steps = sar(decide)
    return Calibration(code, steps)


def supply_current(work_dir, header, netlist, vdd, en, ref, code=0):
    """Supply current of rc_cal (A) with en = 0 or 1 and ref held low (ref = 0), held high (1) or
    running at 250 MHz ('run'). Transient: the supply ramps up in 1 ns, one reference pulse with
    en = 1 sets the output latch (3 to 5 ns), then en and ref take their levels from 8 ns; the
    current is averaged over 32 to 40 ns (two reference cycles when it runs)."""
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
Ven en 0 {ven}
Vref ref 0 {vref}
{bits}Xrc vdd 0 vbn en ref r0 r1 r2 r3 r4 q rc_cal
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
