"""Where the closed loop's reference step goes, decided while the run goes on
(benches/lib/closed_driver.py): 200 ns after the lock that the run shows so far.

The specification's lock row asks the loop to be in lock no later than 600 ns after release, to
stay in lock for at least 200 ns before the reference step, and to be in lock again from 150 ns
after it. Its span is therefore the lock time, 200 ns and the 300 ns of the step's response. At
each halt the run's cycles so far (lockmeas.cycle_errors) are read as lockmeas.find_lock reads the
whole lock part: a cycle is good when |e_k| <= tol and it holds N output periods; the lock is the
trailing run of good cycles after release, and it begins at the first edge of its first cycle.
The step then goes in the middle of the reference's low phase (0.75 Tref after a rising edge)
after the first rising edge at least LOCK_SPAN + margin after that begin, so that find_lock on
the finished lock part sees a window of at least LOCK_SPAN. A later bad cycle ends the candidate,
and the next trailing run gives a new one (the step moves later). No good trailing run that can
begin within max_lock of release: the loop is not in lock, and the run can end.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

STALL_CYCLES = 4          # no new complete cycle for this many reference periods: edges stopped


@dataclass
class Plan:
    state: str                  # "none" (no lock yet), "lock" (a candidate), "give_up"
    t_lock: float | None = None  # begin of the candidate's first cycle, s
    t_step: float | None = None  # the step's instant for this candidate, s
    k0: int | None = None
    reason: str = ""


def ref_edge_after(t, t_ref0, tref):
    """The first reference rising edge t_ref0 + k tref at or after t."""
    k = int(np.ceil((t - t_ref0) / tref - 1e-9))
    return t_ref0 + k * tref


def decide(cyc, t_now, t_rel, tref, t_ref0, tol=10e-12, max_lock=600e-9, span=200e-9,
           margin=4e-9):
    """The plan at time t_now from the cycles so far (a lockmeas.Cycles, or None when no cycle is
    complete yet). Module docstring."""
    if cyc is None or len(cyc) == 0:
        if t_now > t_rel + max_lock + 2 * tref:
            return Plan("give_up", reason="no complete reference cycle after release")
        return Plan("none")
    n = cyc.n_div
    ok = (np.abs(cyc.e) <= tol) & (cyc.count == n) & (cyc.t_begin >= t_rel)
    last = len(cyc) - 1
    if t_now - float(cyc.t_inj[last]) > STALL_CYCLES * tref:
        return Plan("give_up", reason=f"no complete cycle for {STALL_CYCLES} reference cycles "
                    f"before {t_now * 1e9:.1f} ns: the output edges stop")
    if not ok[last]:
        # a lock can begin at the next cycle at the earliest, about one reference period later
        bad_begin = float(cyc.t_begin[last])
        if bad_begin + 0.5 * tref > t_rel + max_lock:
            return Plan("give_up", reason=f"not in lock at {(bad_begin - t_rel) * 1e9:.1f} ns "
                        "after release, so a lock can no longer begin within "
                        f"{max_lock * 1e9:.0f} ns of it")
        return Plan("none")
    k0 = last
    while k0 - 1 >= 0 and ok[k0 - 1]:
        k0 -= 1
    t_lock = float(cyc.t_begin[k0])
    if t_lock - t_rel > max_lock:
        return Plan("give_up", reason=f"in lock only from {(t_lock - t_rel) * 1e9:.1f} ns after "
                    "release")
    t_step = ref_edge_after(t_lock + span + margin, t_ref0, tref) + 0.75 * tref
    return Plan("lock", t_lock=t_lock, t_step=t_step, k0=k0)
