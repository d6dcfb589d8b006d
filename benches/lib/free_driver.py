"""The presets' free runs of the ring in the core as one run, steered while it runs (coredeck,
steered_presets): the ring free-running (injection off), the filter forced to mid; after the
start-up (FREE_T0) the band search (coredeck.band_search_step) measures one band after another,
each over SPAN after a BAND_SETTLE of its own, the band bits set while the run goes on (as the
sequencer sets them on the chip); then, at the chosen band, the filter forced low and then high,
each measured over SPAN after FORCE_SETTLE. ngspice's shared library halts the run where a
measurement ends (benches/lib/ngshared.py) and `alter` sets the steered sources (core_deck,
steer).

A measurement's frequency is (edges - 1) / (last - first) over the output's rising crossings in
its window, and its control voltage the mean of v(xcore.vctrl) over the window's samples, as
coredeck.free_run takes them. Premises, each checked before a measurement is taken: at least
MIN_EDGES output edges in the window (else the window grows, as free_run's does, to 4 x SPAN),
and settled: the mean period of the window's second half within SETTLED of its first half's
(else it is measured again over the next window, at most RETRIES times; then the run fails).

Run as a subprocess (spice.run_driver): `python free_driver.py PLAN.json DECK` in the deck's
folder, its output the log; it writes RESULT. Exit 0 when every measurement was taken, 1 when
ngspice failed, 2 on a driver error or a premise that still fails.
"""
from __future__ import annotations

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lib import coredeck  # noqa: E402
from lib import lockmeas  # noqa: E402
from lib.closed_driver import HaltMarker  # noqa: E402
from lib.ngshared import NgError, NgShared, driver_main  # noqa: E402

RESULT = "presets.json"
MIN_EDGES = 6
SETTLED = 2e-3           # second half's mean period within 0.2 % of the first half's
RETRIES = 3


class PremiseError(RuntimeError):
    """A measurement whose premise still fails after its retries."""


def window_measure(t, clk, vctrl, vdd, a, b):
    """(frequency, mean control voltage, edges, drift) over [a, b]; drift is the relative change
    of the mean period from the window's first half to its second (NaN with fewer than 4 edges)."""
    ups = lockmeas.rising_crossings(t, clk, vdd / 2)
    ups = ups[(ups >= a) & (ups <= b)]
    sel = (t >= a) & (t <= b)
    vc = float(np.mean(vctrl[sel])) if np.any(sel) else float("nan")
    if ups.size < 2:
        return float("nan"), vc, int(ups.size), float("nan")
    freq = (ups.size - 1) / (ups[-1] - ups[0])
    drift = float("nan")
    if ups.size >= 4:
        per = np.diff(ups)
        h = per.size // 2
        drift = float(per[h:].mean() / per[:h].mean() - 1)
    return float(freq), vc, int(ups.size), drift


class Steer:
    def __init__(self, plan, deck, echo=print):
        self.p = plan
        self.ng = NgShared(echo=None)
        mark = HaltMarker()
        self.ng._echo = lambda text: echo(mark(text))
        self.echo = echo
        self.ng.start_up()
        self.ng.cmd(f"source {deck}")
        self.started = False
        self.band = plan["first_band"]
        self.force = "fmid"
        self.log = []

    def run_to(self, t):
        ng = self.ng
        if self.started:
            ng.cmd("delete all")
        ng.cmd(f"stop when time > {t:.9e}")
        if not self.started:
            ng.cmd(f"tran 1p {self.p['tstop_max']:.9e} 0 {self.p['tmax']:.4e} uic")
            self.started = True
        else:
            ng.cmd("resume")
        tt = ng.vec("time")
        if tt[-1] < t:
            raise NgError(f"the run ended at {tt[-1] * 1e9:.4f} ns, before {t * 1e9:.4f} ns")
        return tt

    def now(self):
        return float(self.ng.vec("time")[-1]) if self.started else 0.0

    def set_band(self, band):
        for i in range(5):
            self.ng.cmd(f"alter vb{i}_set dc = {(band >> i) & 1}")
        self.band = band

    def set_force(self, force):
        for name in ("fmid", "flo", "fhi"):
            self.ng.cmd(f"alter v{name}_set dc = {int(name == force)}")
        self.force = force

    def measure(self, settle, what):
        """Measure the ring as it is now set, SPAN after `settle` from now (module docstring)."""
        p = self.p
        a = (self.now() if self.started else 0.0) + settle
        for attempt in range(RETRIES + 1):
            span = p["span"]
            b = a + span
            t = self.run_to(b)
            f, vc, n, drift = window_measure(t, self.ng.vec("v(clk_out)"),
                                             self.ng.vec("v(xcore.vctrl)"), p["vdd"], a, b)
            if n < MIN_EDGES:
                b = a + 4 * span
                t = self.run_to(b)
                f, vc, n, drift = window_measure(t, self.ng.vec("v(clk_out)"),
                                                 self.ng.vec("v(xcore.vctrl)"), p["vdd"], a, b)
                if n < MIN_EDGES:
                    raise PremiseError(f"{what}: only {n} output edges in {(b - a) * 1e9:.1f} ns")
            rec = dict(what=what, band=self.band, force=self.force, t0=a, t1=b, freq=f, vc=vc,
                       edges=n, drift=drift, attempt=attempt)
            self.log.append(rec)
            self.echo(f"free_driver: {what}: band {self.band}, {self.force}, {a * 1e9:.3f} to "
                      f"{b * 1e9:.3f} ns: {f / 1e9:.5f} GHz, {vc:.4f} V, {n} edges, drift "
                      f"{drift * 100:+.3f} %")
            if np.isfinite(drift) and abs(drift) <= SETTLED:
                return f, vc
            a = b
        raise PremiseError(f"{what}: the period still drifts {drift * 100:+.3f} % across its "
                           f"window after {RETRIES} more windows")


def drive(plan, deck, echo=print):
    s = Steer(plan, deck, echo)
    freq, vcs = {}, {}
    target = plan["target"]
    first = True
    for _ in range(40):
        what, arg = coredeck.band_search_step(freq, target)
        if what == "done":
            band = arg
            break
        for c in sorted(set(arg)):
            if first:
                if c != s.band:
                    raise PremiseError(f"the deck starts at band {s.band}, the search at {c}")
                f, vc = s.measure(plan["t0"], f"band {c} at mid")
                first = False
            else:
                s.set_band(c)
                f, vc = s.measure(plan["band_settle"], f"band {c} at mid")
            freq[c], vcs[c] = f, vc
    else:
        raise PremiseError("band search did not end")
    if s.band != band:
        s.set_band(band)
    s.set_force("flo")
    flo = s.measure(plan["force_settle"], "flo at the band")
    s.set_force("fhi")
    fhi = s.measure(plan["force_settle"], "fhi at the band")
    return dict(band=band, freq={str(k): v for k, v in freq.items()},
                vc={str(k): v for k, v in vcs.items()}, flo=list(flo), fhi=list(fhi),
                t_end=s.now(), windows=s.log)


if __name__ == "__main__":
    sys.stdout.reconfigure(line_buffering=True)
    sys.exit(driver_main(sys.argv, drive, RESULT, "free_driver.py"))
