"""Runs of the rotrak loop model, and the model's step response for the closed-loop bench.

step_response() is the function that the closed-loop bench (benches/loop.py) calls for the row
step_match: it measures the blocks at the corner (benches/lib/model_meas.py), runs the MODEL loop
from the given preset codes (no logic: the divider alone through d_cosim) with the reference's
edges delayed by 20 ps at once at t_step, and returns the output's phase per reference cycle
(lockmeas.phase_per_cycle) over the 300 ns after the step.
"""
from __future__ import annotations

import os
import time

import numpy as np

from . import lockmeas
from . import model_deck as md
from . import model_meas as mm
from . import spice

TREF = 4e-9
STEP = 20e-12
AFTER_STEP = 300e-9
RELEASE = 20e-9          # filter forced to mid until then, as benches/loop.py


def _crossings(t, v, level):
    return lockmeas.rising_crossings(t, v, level)


def run_preset(work, params, osdi, div_so, ndiv, band, code, trim, tstop, t_step=None,
               vdd=0.7, f_ref=1 / TREF, tmax=20e-12, name="preset"):
    """One preset-code model run; returns (data, wall seconds)."""
    text = md.preset_deck(params, osdi, div_so, ndiv, band, code, trim, f_ref, RELEASE, tstop,
                          tmax, t_step=t_step, vdd=vdd)
    t0 = time.time()
    data, _ = md.run_deck(text, os.path.join(work, name), name)
    spice.check_reached(data["time"], tstop, f"model run {name}")
    return data, time.time() - t0


def step_response(header, netlist, work, ndiv, band, code, trim, t_step, vdd=None, log=print,
                  blocks=None):
    """The model's response to a 20 ps reference phase step, from preset codes.

    header, netlist: the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST; work: a folder for the
    decks and compiled models; ndiv: 16 or 24; band, code, trim: the preset band, pump code and
    filter trim code (the transistor run's); t_step: the time of the step in the run (s; the
    filter is released at 20 ns, as in benches/loop.py; the step is put in the middle of the next
    low half-period of the reference at or after t_step, so that every later edge is delayed by
    the whole step). vdd defaults to $SIGNOFF_VDD. blocks: (params, info) of
    model_meas.measure_blocks, when the caller has them from the same netlist in this run.

    Returns a dict: t (reference edge times of the cycles from the step to 300 ns after it, minus
    the step's time), phase (s, lockmeas.phase_per_cycle), t_step (the step's time used),
    lock_time (s after release, the specification's criterion on the model's output before the
    step), params, info, sim_seconds. Raises spice.SimError (or a subclass of RuntimeError) when a
    simulation fails, and lockmeas.LockMeasError when the model is not in lock before the step.
    Cost: the block measurements (about 3 minutes at tt on one core: filter, pump, the ring's
    pilot of 3 segments and one transient of 23; 164 to 169 s in the model bench's runs at tt,
    `signoff sim signoff/rotrak.toml model --corner tt -j 2 --out build/mc-tt`, 2026-12-20, run
    outside CI) and one model run of t_step + 300 ns (about 20 s a microsecond). Interface and
    step as before; only the ring's segments are shorter (benches/lib/model_meas.py, ring_meas).
    Against the CI run of 2026-12-19 (its loop bench's presets at tt, step at 345 ns: N = 16
    band 14, pump code 30, trim 12; N = 24 band 6, code 30, trim 12; this function called by a
    scratch script on that run's header and cells, 2026-12-20, 219 and 218 s on one core): the
    phase per cycle over the 75 cycles after the step within 0.080 ps (N = 16, rms 0.034 ps)
    and 0.068 ps (N = 24, rms 0.029 ps), 0.4 % of the step at most.
    """
    vdd = float(os.environ["SIGNOFF_VDD"]) if vdd is None else vdd
    os.makedirs(work, exist_ok=True)
    if blocks is None:
        blocks = mm.measure_blocks(os.path.join(work, "blocks"), header, netlist, vdd, trim,
                                   log=log)
    params, info = blocks
    osdi = md.compile_va(work)
    div_so = md.compile_verilog(work, "rotrak_div.v")
    ts = md.step_time(1 / TREF, 2e-9, t_step)
    tstop = ts + AFTER_STEP + 2 * TREF
    data, wall = run_preset(work, params, osdi, div_so, ndiv, band, code, trim, tstop, t_step=ts,
                            vdd=vdd)
    t = data["time"]
    to = _crossings(t, data["v(out)"], vdd / 2)
    tr = _crossings(t, data["v(ref)"], vdd / 2)
    cyc = lockmeas.cycle_errors(to, tr, ndiv)
    pre = cyc.t_inj < ts
    lk = lockmeas.find_lock(lockmeas.Cycles(**{k: (getattr(cyc, k)[pre] if k != "n_div" else ndiv)
                                              for k in cyc.__dataclass_fields__}),
                            RELEASE, min_span=min(200e-9, 0.5 * (ts - RELEASE)))
    if not lk.locked:
        raise lockmeas.LockMeasError(f"the model is not in lock before the step ({lk.reason})")
    tc, ph = lockmeas.phase_per_cycle(to, tr, ndiv, ts, TREF)
    sel = (tc >= ts) & (tc <= ts + AFTER_STEP)
    return {"t": tc[sel] - ts, "phase": ph[sel], "t_step": ts, "lock_time": lk.lock_time,
            "params": params, "info": info, "sim_seconds": wall, "data": data, "cycles": cyc}
