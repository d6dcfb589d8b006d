"""The closed loop's run, steered while it runs (benches/loop.py, closed_run): ngspice's shared
library (benches/lib/ngshared.py) halts it every CHECK of simulated time after release; at each
halt the cycles so far give the plan (benches/lib/steplan.py, decide): where the lock begins and
so where the 20 ps reference step goes. At the plan's gate instant (FINE_LEAD before the step)
the step pacer's windows are switched on (the DC source Vpg to 1); at the step instant (the middle
of a low phase of the reference) the reference's PULSE delay grows by the step; the run ends
AFTER plus one reference period later. A loop that shows no lock that can begin within MAX_LOCK
of release ends the run at once (give up: the bench then reads it as not in lock).

Run as a subprocess (spice.run_driver): `python closed_driver.py PLAN.json DECK` in the deck's
folder, its output the log. PLAN.json holds the run's numbers (make_plan below); the driver writes
the raw file and RESULT (the instants it used) there. Exit 0 when the run reached its end or gave
up, 1 when ngspice failed (the log says how: spice.check_log), 2 on a driver error.
"""
from __future__ import annotations

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lib import lockmeas  # noqa: E402
from lib import steplan  # noqa: E402
from lib.ngshared import NgError, NgShared, driver_main  # noqa: E402

RAW = "out.raw"
RESULT = "steps.json"
HALT_LINES = ("doAnalyses: pause requested", "tran simulation interrupted", "simulation interrupted")


def make_plan(*, t_rel, t_ref0, tref, ndiv, vdd, tmax, pulse, step, check, fine_lead, after,
              tol, max_lock, span, margin):
    """The numbers the driver needs, as a dict for PLAN.json (seconds, volts). pulse: the
    reference's PULSE parameters (v0, v1, td, tr, tf, pw, per) as the deck's Vref has them."""
    tstop_max = t_rel + max_lock + span + margin + 2 * tref + after + 2 * tref
    return dict(t_rel=t_rel, t_ref0=t_ref0, tref=tref, ndiv=int(ndiv), vdd=vdd, tmax=tmax,
                pulse=list(pulse), step=step, check=check, fine_lead=fine_lead, after=after,
                tol=tol, max_lock=max_lock, span=span, margin=margin, tstop_max=tstop_max)


def pulse_cmd(pulse, td):
    v0, v1, _td, tr, tf, pw, per = pulse
    return (f"alter @vref[pulse] = [ {v0:.6g} {v1:.6g} {td:.9e} {tr:.6e} {tf:.6e} {pw:.9e} "
            f"{per:.9e} ]")


def cycles_so_far(t, clk, ref, vdd, ndiv):
    """The complete cycles of the run so far, or None when there is none yet."""
    t_out = lockmeas.rising_crossings(t, clk, vdd / 2)
    t_ref = lockmeas.rising_crossings(t, ref, vdd / 2)
    try:
        return lockmeas.cycle_errors(t_out, t_ref, ndiv)
    except lockmeas.LockMeasError:
        return None


class HaltMarker:
    """ngspice reports each of the driver's own halts as 'condition met: stop ...', then a pause
    and an interruption: those two lines are rewritten as the halt's ('(halt) ...', without the
    word 'interrupted'), so that a log check (spice.check_log) reads only other interruptions as
    failures. Any other line passes unchanged."""

    def __init__(self):
        self.pending = 0

    def __call__(self, text):
        if "condition met: stop" in text:
            self.pending = 2
            return text
        if self.pending and text.strip() in HALT_LINES:
            self.pending -= 1
            return "(halt) " + text.replace("interrupted", "held").replace("pause requested",
                                                                            "halt requested")
        self.pending = 0
        return text


def drive(plan, deck, echo=print):
    ng = NgShared(echo=echo)
    mark = HaltMarker()
    ng._echo = lambda text: echo(mark(text))
    p = plan
    res = dict(t_step=None, t_lock=None, t_gate=None, gate_at=None, stepped_at=None, t_end=None,
               halts=0, replans=0, give_up=None)
    ng.start_up()
    ng.cmd(f"source {deck}")
    t_halt = p["t_rel"] + p["check"]
    ng.cmd(f"stop when time > {t_halt:.9e}")
    ng.cmd(f"tran 1p {p['tstop_max']:.9e} 0 {p['tmax']:.4e} uic")
    stepped = gate_on = False
    t_step_planned = None
    while True:
        t = ng.vec("time")
        if t[-1] < t_halt:
            raise NgError(f"the run ended at {t[-1] * 1e9:.4f} ns, before its halt at "
                          f"{t_halt * 1e9:.4f} ns")
        res["halts"] += 1
        t_now = float(t[-1])
        if stepped:
            res["t_end"] = t_now
            break
        cyc = cycles_so_far(t, ng.vec("v(clk_out)"), ng.vec("v(ref)"), p["vdd"], p["ndiv"])
        pl = steplan.decide(cyc, t_now, p["t_rel"], p["tref"], p["t_ref0"], tol=p["tol"],
                            max_lock=p["max_lock"], span=p["span"], margin=p["margin"])
        if pl.state == "give_up":
            res["give_up"] = pl.reason
            res["t_end"] = t_now
            echo(f"closed_driver: gives up at {t_now * 1e9:.3f} ns: {pl.reason}")
            break
        nxt = t_now + p["check"]
        if pl.state == "lock":
            if t_step_planned is not None and abs(pl.t_step - t_step_planned) > 1e-12:
                res["replans"] += 1
            t_step_planned = pl.t_step
            t_gate = pl.t_step - p["fine_lead"]
            if not gate_on and t_now >= t_gate - 1e-13:
                ng.cmd("alter vpg dc = 1")
                gate_on = True
                res["gate_at"], res["t_gate"] = t_now, t_gate
                echo(f"closed_driver: fine windows on at {t_now * 1e9:.3f} ns")
            if t_now >= pl.t_step - 1e-13:
                td = p["pulse"][2] + p["step"]
                ng.cmd(pulse_cmd(p["pulse"], td))
                stepped = True
                res.update(t_step=pl.t_step, t_lock=pl.t_lock, stepped_at=t_now, td_after=td)
                echo(f"closed_driver: lock from {pl.t_lock * 1e9:.3f} ns; reference step at "
                     f"{t_now * 1e9:.3f} ns (planned {pl.t_step * 1e9:.3f} ns)")
                nxt = pl.t_step + p["after"] + p["tref"]
            else:
                nxt = min(nxt, pl.t_step if gate_on else t_gate)
        t_halt = nxt
        ng.cmd("delete all")
        ng.cmd(f"stop when time > {t_halt:.9e}")
        ng.cmd("resume")
    ng.cmd(f"write {RAW}")
    return res


if __name__ == "__main__":
    sys.stdout.reconfigure(line_buffering=True)
    sys.exit(driver_main(sys.argv, drive, RESULT, "closed_driver.py"))
