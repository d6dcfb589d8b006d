"""Runs of the rotrak loop model, and the model's step response for the closed-loop bench.

step_response() is the function that the closed-loop bench (benches/loop.py) calls for the row
step_match: it takes the blocks at the corner (preset_blocks: the filter and the pump measured by
benches/lib/model_meas.py, the ring at the preset band only), runs the MODEL loop from the given
preset codes (no logic: the divider alone through d_cosim) with the reference's edges delayed by
20 ps at once at t_step, and returns the output's phase per reference cycle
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


RING_FREE_VTOL = 20e-3    # the caller's free-run control voltages against the filter's forced
                          # levels measured here (V): the same lpf and bias at the same corner,
                          # within a few mV where the ring and pump load it in the core (tt 1 mV,
                          # ss 3 to 5 mV); further off, they are not the forced levels


def preset_blocks(work, header, netlist, vdd, trim, band, osdi, ndiv, ring_free=None, log=print):
    """The model's blocks for a run at one band: (params, info) as model_meas.measure_blocks
    gives them, the ring's fit holding only `band` (model_meas.band_osc). The filter and pump
    are measured (model_meas.filter_meas, pump_meas); the ring's frequencies at the three forced
    levels come from ring_free (see step_response), checked against the levels, or from
    model_meas.ring_band_meas."""
    fm = mm.filter_meas(os.path.join(work, "lpf"), header, netlist, vdd, trim)
    lv = (fm["levels"]["flo"], fm["levels"]["fmid"], fm["levels"]["fhi"])
    cp = mm.pump_meas(os.path.join(work, "cpump"), header, netlist, vdd, lv[1])
    names = ("flo", "fmid", "fhi")
    if ring_free is None:
        _, freqs = mm.ring_band_meas(os.path.join(work, "ring"), header, netlist, vdd, lv, band,
                                     log=log)
        how = "measured here at the band"
    else:
        if sorted(ring_free) != sorted(names):
            raise mm.MeasError(f"ring_free must give flo, fmid and fhi, not {sorted(ring_free)}")
        freqs, vs = [], []
        for name, level in zip(names, lv):
            f, v = ring_free[name]
            if v is not None and abs(v - level) > RING_FREE_VTOL:
                raise mm.MeasError(f"ring_free's {name} run at {v:.4f} V, the filter's forced "
                                   f"level here {level:.4f} V: not the same control")
            freqs.append(float(f))
            vs.append(level if v is None else float(v))
        lv = tuple(vs)          # each frequency at the control voltage it was measured at
        how = "the caller's free runs"
    osc = mm.band_osc(lv, band, freqs)
    force = mm.forcing_meas(os.path.join(work, "force"), header, netlist, vdd, trim)
    fm["lpf"].update(mm.forcing_params(os.path.join(work, "force"), fm["lpf"], force, vdd, osdi,
                                       log=log))
    tp, tf, ts = mm.timing_meas(work, header, netlist, vdd, osdi, osc, lv, (ndiv,), band=band,
                                log=log)
    log(f"model blocks at band {band}: ring ({how}) " + ", ".join(
        f"{f / 1e9:.4f} GHz at {v:.4f} V" for f, v in zip(freqs, lv))
        + f"; pump code 1 {cp['i_up'][0] * 1e6:.3f} uA; filter trim {trim}")
    params = {"osc": osc, "cp": {"up": cp["up"], "dn": cp["dn"]}, "lpf": fm["lpf"], **tp}
    info = {"filter": fm, "pump": cp, "ring_seg": [(v, band) for v in lv], "ring_f": freqs,
            "levels": lv, "ring_from": how, "force": force, "timing": tf, "timing_s": ts}
    return params, info


def step_response(header, netlist, work, ndiv, band, code, trim, t_step, vdd=None, log=print,
                  blocks=None, ring_free=None):
    """The model's response to a 20 ps reference phase step, from preset codes.

    header, netlist: the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST; work: a folder for the
    decks and compiled models; ndiv: 16 or 24; band, code, trim: the preset band, pump code and
    filter trim code (the transistor run's); t_step: the time of the step in the run (s; the
    filter is released at 20 ns, as in benches/loop.py; the step is put in the middle of the next
    low half-period of the reference at or after t_step, so that every later edge is delayed by
    the whole step). vdd defaults to $SIGNOFF_VDD.

    The model's blocks (preset_blocks): the filter and the pump measured here, and the ring at
    the preset band only, since the run holds the band. ring_free: the ring's free-running
    frequencies at that band with the filter forced low, mid and high, measured in the caller's
    own run ({"flo": (Hz, V), "fmid": (Hz, V or None), "fhi": (Hz, V)}, V the control voltage
    the caller read in its free run, which the model ring then holds the frequency at; None:
    the filter's forced level measured here); without it the ring is measured here at the band
    (model_meas.ring_band_meas). blocks: (params, info) of model_meas.measure_blocks, when the
    caller has them from the same netlist in this run (then nothing is measured here).

    Returns a dict: t (reference edge times of the cycles from the step to 300 ns after it, minus
    the step's time), phase (s, lockmeas.phase_per_cycle), t_step (the step's time used),
    lock_time (s after release, the specification's criterion on the model's output before the
    step), params, info, sim_seconds. Raises spice.SimError (or a subclass of RuntimeError) when a
    simulation fails or ring_free's control voltages are not the filter's forced levels, and
    lockmeas.LockMeasError when the model is not in lock before the step.
    """
    vdd = float(os.environ["SIGNOFF_VDD"]) if vdd is None else vdd
    os.makedirs(work, exist_ok=True)
    osdi = md.compile_va(work)
    if blocks is None:
        blocks = preset_blocks(os.path.join(work, "blocks"), header, netlist, vdd, trim, band,
                               osdi, ndiv, ring_free=ring_free, log=log)
    params, info = blocks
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
