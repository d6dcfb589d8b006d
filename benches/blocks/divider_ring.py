#!/usr/bin/env python3
"""Divider block bench with the ring's real clock: the divider counts the ring's own `out`.

Run by signoff as a command bench from the project's root (SIGNOFF_HEADER, SIGNOFF_NETLIST with
the cells inj_mux starved_inv cap_bank divider sel_gate pfd outbuf lpf bias, SIGNOFF_DIR,
SIGNOFF_VDD, SPICE_USERINIT_DIR); the deck includes circuits/ring.sp itself.

1. The filter's forced levels flo, fmid, fhi at the corner: DC operating points of `lpf` with
   `bias`, one force input at vdd (benches/osc.py, op_vctrl: the levels at which the sequencer
   counts `div`).
2. For each band of BANDS and each N (16, 24): one transient of the ring deck as the osc bench
   builds it (the ring with the blocks that load it in rotrak_core: the divider on out, the
   select gate with inj_en = 0, the PFD with sel = 0, the output buffer into 20 fF, the wire
   loads of out, fb and last), the control an ideal source that steps flo -> fmid -> fhi (a step
   up settles fastest: osc.py), the supply ramped in 20 ps, the divider's rstb released at
   T_RST (= T_START, once the ring runs).  The divider counts through the steps.  Each level
   lasts T_SET (T_START for the first) plus N + 1 periods of its guessed frequency, the first
   N + 1 more (the first mark comes N - 1 or N edges after the release) and the last N + 1 more
   (a mark after its settled part).
3. Checks, on the run's own waveforms: the ring's periods are counted as out's falling
   crossings at one threshold inside out's swing at every level (the middle of the range common
   to the levels' swings, each from out's lowest and highest value over the level's settled
   part); `last` marks are its rising crossings at vdd/2.
   - every interval between two successive marks holds exactly N falling edges of out;
   - every mark's width (but the last one's) is one out period within 20 %;
   - the first mark after the release (rstb's mid-supply crossing, from the run) comes N - 1
     falling edges of out after it, or N - 2 when out is low at the release and has been high
     for T_AMBIG or more since the supply came up (flo's check): T0 evaluates at once, a count
     ahead, when its reset ends while ck = NOT out is high and its first stage has precharged,
     which it does while ck is low (circuits/divider.sp, "Reset"); when out crosses the
     threshold within T_AMBIG of the release, either; marks before the release are not counted
     (`last`'s flop is not reset and may rise with the supply);
   - coverage: at each level, at least N + 1 of out's periods in the settled part lie between
     the first and the last mark (so every edge there was counted in an interval checked
     above: a dropped or extra count anywhere makes an interval differ from N).
   A run whose levels hold too few periods for the coverage (a guess too fast) goes again with
   the measured frequencies (at most twice); fewer than two marks, an interval other than N or a
   mark's wrong width fails the point.  A run that falls into the kit's step trap goes again once at
   half its max step (spice.run_trap_retry, the handling of every bench); a second fall fails.
   Guesses: osc.f_guess_for for the first band's N = 16 run, then the frequencies measured in
   the runs before (the same band; else the period linear in the band through the last two
   bands measured; else the ratio of osc.f_guess_for to the one band measured), 8 % slow.
4. Prints per band b, level L (flo, fmid, fhi) and N (name = number):
   count_ok_bB_L_nN (1 when every check of that level holds), intervals_bB_L_nN (mark-to-mark
   intervals wholly inside the level), last_delay_ps_bB_L_nN (mean of `last`'s rising edge
   after the out falling edge before it, out at the threshold above, `last` at vdd/2),
   out_lo_v_bB_L, out_hi_v_bB_L, f_ghz_bB_L (from the N = 16 run); vctrl_flo_v,
   vctrl_fmid_v, vctrl_fhi_v; divider_ring_ok (1 when every point holds), sim_runs,
   bench_minutes.  Exits 1 when a point fails, a simulation fails or a measure is missing.

Options: --bands LIST, --ndiv LIST (design work: the given subset; divider_ring_ok then covers
only that subset and the bench prints `subset = 1`).
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import osc  # noqa: E402
from lib import bands  # noqa: E402
from lib import bitdrive  # noqa: E402
from lib import spice  # noqa: E402

BANDS = (0, 16, 31)
NDIVS = (16, 24)
LEVELS = ("flo", "fmid", "fhi")      # in the order of the run: vctrl rises
T_START = 0.4e-9        # start-up of the first level (as osc.py)
T_SET = 0.12e-9         # settling after each step of vctrl (as osc.py)
T_RAMP = 10e-12         # vctrl ramps between levels in this time
T_RST = T_START         # the divider's rstb rises here (10 ps ramp), once the ring has started
T_AMBIG = 20e-12        # an out crossing this close to rstb's crossing leaves T0's early toggle open
T_SUPPLY = 20e-12       # the supply's ramp (as the osc bench's deck): out's high time counts after it
GUESS_SLOW = 0.92       # a guess from measured frequencies is taken 8 % slow
WIDTH_TOL = 0.2         # a mark is one out period wide within 20 %
MAX_RUNS = 3


def env(name):
    val = os.environ.get(name)
    if not val:
        raise spice.SimError(f"{name} is not set (run through signoff sim)")
    return val


def plan(vpts, guess, n):
    """Levels of one run: list of (name, vctrl, t_begin, t_end, t_settled)."""
    segs, t = [], 0.0
    for k, p in enumerate(LEVELS):
        per = 1.0 / guess[p]
        dur = (T_START if k == 0 else T_SET) + (n + 1) * per
        if k == 0:
            dur += (n + 1) * per
        if k == len(LEVELS) - 1:
            dur += (n + 1) * per
        t1 = float(f"{t + dur:.6e}")
        segs.append((p, vpts[p], t, t1, t + (T_START if k == 0 else T_SET)))
        t = t1
    return segs


def deck(work, header, netlist, band, nsel, segs, tmax, tag):
    """The osc bench's deck (osc.osc_deck: the ring and its loads in the core), with the control
    stepping through segs, the divider's nsel and rstb driven, `last` on its wire load and saved
    beside out."""
    path, data = osc.osc_deck(work, header, netlist, band, segs[0][1], tag, segs[-1][3], tmax)
    text = path.read_text()
    rdrv = bitdrive.resistance(str(work), header)
    pwl = []
    for k, (_, vc, t0, t1, _) in enumerate(segs):
        pwl.append(f"{t0 + (T_RAMP if k else 0):.6e} {vc:.6f}")
        pwl.append(f"{t1:.6e} {vc:.6f}")
    edits = [
        (f"Vc vctrl 0 {segs[0][1]:.6f}\n", f"Vc vctrl 0 PWL({' '.join(pwl)})\n"),
        ("Xdiv vdd vss out vss vdd div last divider\n", ""
         # nsel and rstb as a logic cell drives them (bitdrive.py), like the band bits
         + bitdrive.source("nsel", "{vdd}" if nsel else "0", rdrv) + "\n"
         + bitdrive.source("rstb", f"PWL(0 0 {T_RST:.4e} 0 {T_RST + 10e-12:.4e} {{vdd}})", rdrv) + "\n"
         "Xdiv vdd vss out nsel rstb div last divider\nCw_last last 0 {cwire}\n"),
        (f"wrdata {data} v(out)\n", f"wrdata {data} v(out) v(last) v(rstb)\n"),
    ]
    for old, new in edits:
        if text.count(old) != 1:
            raise spice.SimError(f"the osc bench's deck has changed: no single line {old.strip()!r}")
        text = text.replace(old, new)
    path.write_text(text)
    return path, data


def analyse(t, vout, vlast, vrstb, vdd, segs, n):
    """Checks of one run (docstring, 3).  Returns (per-level results, enough) where enough is
    False when a level's coverage is short although every interval held N."""
    rel = bands.crossings(t, vrstb, vdd / 2)
    if rel.size != 1:
        raise spice.SimError(f"rstb crosses mid-supply {rel.size} times, not once")
    t_rel = float(rel[0])
    # marks after the reset's release only: `last`'s flop is not reset, so it may rise with the
    # supply ramp and fall at the first clk edge
    marks = bands.crossings(t, vlast, vdd / 2)
    marks = marks[marks > t_rel + 10e-12]
    falls_last = bands.crossings(t, vlast, vdd / 2, rising=False)
    lev = {}
    for p, _, t0, t1, ts in segs:
        w = (t >= ts) & (t <= t1)
        lev[p] = dict(lo=float(vout[w].min()), hi=float(vout[w].max()), t0=t0, t1=t1, ts=ts)
    # one threshold inside every level's swing: the middle of their common range
    lo_all = max(L["lo"] for L in lev.values())
    hi_all = min(L["hi"] for L in lev.values())
    if not lo_all < hi_all:
        raise spice.SimError("out's swings at the levels do not overlap")
    thr = 0.5 * (lo_all + hi_all)
    edges = bands.crossings(t, vout, thr, rising=False)
    for L in lev.values():
        es = edges[(edges >= L["ts"]) & (edges <= L["t1"])]
        L["f"] = (len(es) - 1) / (es[-1] - es[0]) if len(es) >= 3 else float("nan")
    # intervals between successive marks
    ivals = []
    for a, b in zip(marks[:-1], marks[1:]):
        ivals.append((a, b, int(np.count_nonzero((edges > a) & (edges <= b)))))
    # widths: each mark's fall after its rise, against the local out period (every mark but the
    # last, whose fall may lie past the run's end)
    widths = []
    for a in marks[:-1]:
        fl = falls_last[falls_last > a]
        k = np.searchsorted(edges, a)
        if fl.size == 0 or k < 1 or k >= len(edges):
            widths.append((a, None))
            continue
        widths.append((a, (fl[0] - a) / (edges[k] - edges[k - 1])))
    # the first mark after the release: N - 1 falling edges of out from it, N - 2 when out is
    # low there after a high phase since the supply came up (T0, precharged, then evaluates at
    # once: circuits/divider.sp, "Reset"), either when out crosses thr within T_AMBIG of it
    first = int(np.count_nonzero((edges > t_rel) & (edges <= marks[0]))) if len(marks) else -1
    near = np.concatenate([edges, bands.crossings(t, vout, thr)])
    up = (t > T_SUPPLY) & (t < t_rel)
    was_high = float(np.sum(np.diff(t)[up[:-1]] * (vout[:-1][up[:-1]] > thr)))
    if np.any(np.abs(near - t_rel) < T_AMBIG):
        first_ok = (n - 2, n - 1)
    elif np.interp(t_rel, t, vout) < thr and was_high >= T_AMBIG:
        first_ok = (n - 2,)
    else:
        first_ok = (n - 1,)
    res, enough = {}, True
    for k, (p, L) in enumerate(lev.items()):
        ok = len(marks) >= 2
        if k == 0:
            ok = ok and first in first_ok
        inside = [iv for iv in ivals if iv[0] >= L["t0"] and iv[1] <= L["t1"]]
        touching = [iv for iv in ivals if iv[1] > L["ts"] and iv[0] < L["t1"]]
        bad = [iv for iv in touching if iv[2] != n]
        ok = ok and not bad
        wl = [wd for a, wd in widths if L["ts"] <= a <= L["t1"]]
        wbad = [wd for wd in wl if wd is None or abs(wd - 1) > WIDTH_TOL]
        ok = ok and not wbad
        cov = 0
        if len(marks) >= 2:
            lo_t, hi_t = max(L["ts"], marks[0]), min(L["t1"], marks[-1])
            cov = int(np.count_nonzero((edges > lo_t) & (edges <= hi_t)))
        short = cov < n + 1
        if short and ok:
            enough = False
        ok = ok and not short
        delays = []
        for a in marks[(marks >= L["ts"]) & (marks <= L["t1"])]:
            before = edges[edges < a]
            if before.size:
                delays.append(a - before[-1])
        res[p] = dict(ok=int(ok), n_inside=len(inside), bad=[iv[2] for iv in bad],
                      wbad=wbad, cov=cov, marks=len(marks), first=first, first_ok=first_ok,
                      lo=L["lo"], hi=L["hi"],
                      f=L["f"],
                      delay=float(np.mean(delays)) if delays else float("nan"))
    return res, enough


def run_point(work, header, netlist, vdd, band, n, vpts, guess, log, counter):
    """One band and N: the run (with reruns), its per-level results and measured frequencies."""
    nsel = 1 if n == 24 else 0
    tag = f"dr_b{band:02d}_n{n}"
    for attempt in range(MAX_RUNS):
        segs = plan(vpts, guess, n)
        tmax = osc.tstep_free(max(guess.values()))
        made = {}

        def write(step):
            counter[0] += 1
            made["path"], made["data"] = deck(work, header, netlist, band, nsel, segs, step, tag)
            return str(made["path"])

        # the kit's step trap: the one handling of every bench (spice.run_trap_retry), once more
        # at half the step as in the osc bench; a second fall fails the point
        _, tmax = spice.run_trap_retry(write, tmax, osc.next_tstep(tmax, 1), log=log,
                                       log_path=str(work / f"{tag}.log"))
        data = made["data"]
        arr = np.loadtxt(data)
        t, vout, vlast, vrstb = arr[:, 0], arr[:, 1], arr[:, 3], arr[:, 5]
        spice.check_reached(t, segs[-1][3], tag)
        res, enough = analyse(t, vout, vlast, vrstb, vdd, segs, n)
        meas = {p: res[p]["f"] for p in LEVELS}
        if any(not np.isfinite(meas[p]) for p in LEVELS):
            raise spice.SimError(f"{tag}: fewer than three periods of out at a level")
        log(f"{tag} run {attempt + 1} (max step {tmax * 1e12:.2f} ps, {segs[-1][3] * 1e9:.2f} ns): " +
            "; ".join(f"{p} {meas[p] / 1e9:.3f} GHz out {res[p]['lo']:.3f}..{res[p]['hi']:.3f} V, "
                      f"marks {res[p]['marks']}, covered {res[p]['cov']}, intervals inside "
                      f"{res[p]['n_inside']}, first mark after {res[p]['first']} edges (right: {' or '.join(map(str, res[p]['first_ok']))}), bad counts {res[p]['bad']}, bad widths "
                      f"{[None if w is None else round(w, 2) for w in res[p]['wbad']]}"
                      for p in LEVELS))
        if enough:
            data.unlink()
            return res, meas
        guess = {p: GUESS_SLOW * meas[p] for p in LEVELS}
    raise spice.SimError(f"{tag}: the levels still held too few periods after {MAX_RUNS} runs")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--bands", help="design work: comma-separated bands")
    ap.add_argument("--ndiv", help="design work: comma-separated N (16, 24)")
    a = ap.parse_args(argv)
    t_begin = time.time()

    def log(msg):
        print(f"[{time.time() - t_begin:6.0f} s] {msg}", flush=True)

    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    work.mkdir(parents=True, exist_ok=True)
    spice.check_cells(Path(netlist), ["inj_mux", "starved_inv", "cap_bank", "divider", "sel_gate",
                                      "pfd", "outbuf", "lpf", "bias"])
    bl = [int(x) for x in a.bands.split(",")] if a.bands else list(BANDS)
    nl = [int(x) for x in a.ndiv.split(",")] if a.ndiv else list(NDIVS)
    if any(n not in NDIVS for n in nl):
        raise spice.SimError(f"N must be 16 or 24, not {nl}")
    vpts = {p: osc.op_vctrl(work, header, netlist, p, None, p) for p in LEVELS}
    if not vpts["flo"] < vpts["fmid"] < vpts["fhi"]:
        raise spice.SimError(f"forced levels out of order: {vpts}")
    log("forced levels: " + ", ".join(f"{p} {vpts[p]:.4f} V" for p in LEVELS))
    figs = {f"vctrl_{p}_v": vpts[p] for p in LEVELS}
    counter = [0]
    known = {}                      # band -> measured frequencies by level
    all_ok = 1
    for band in bl:
        for n in nl:
            if band in known:
                guess = {p: GUESS_SLOW * known[band][p] for p in LEVELS}
            elif len(known) >= 2:
                # a binary bank: the period is about linear in the band code
                (ba, fa), (bb, fb) = list(known.items())[-2:]
                guess = {p: GUESS_SLOW / (1 / fa[p] + (band - ba) * (1 / fb[p] - 1 / fa[p]) / (bb - ba))
                         for p in LEVELS}
            elif known:
                b0 = next(iter(known))
                r = osc.f_guess_for(band) / osc.f_guess_for(b0)
                guess = {p: GUESS_SLOW * r * known[b0][p] for p in LEVELS}
            else:
                fm = osc.f_guess_for(band)
                guess = {p: fm * max(0.3, 1 + 1.5 * (vpts[p] - vpts["fmid"])) for p in LEVELS}
            res, meas = run_point(work, header, netlist, vdd, band, n, vpts, guess, log, counter)
            known.setdefault(band, meas)
            for p in LEVELS:
                key = f"b{band}_{p}_n{n}"
                figs[f"count_ok_{key}"] = res[p]["ok"]
                figs[f"intervals_{key}"] = res[p]["n_inside"]
                figs[f"last_delay_ps_{key}"] = res[p]["delay"] * 1e12
                all_ok &= res[p]["ok"]
                if n == nl[0]:
                    figs[f"out_lo_v_b{band}_{p}"] = res[p]["lo"]
                    figs[f"out_hi_v_b{band}_{p}"] = res[p]["hi"]
                    figs[f"f_ghz_b{band}_{p}"] = meas[p] / 1e9
    figs["divider_ring_ok"] = all_ok
    if a.bands or a.ndiv:
        figs["subset"] = 1
    figs["sim_runs"] = counter[0]
    figs["trap_retries"] = spice.trap_retries()
    figs["bench_minutes"] = (time.time() - t_begin) / 60
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    if not all_ok:
        bad = [k for k, v in figs.items() if k.startswith("count_ok_") and not v]
        print("divider_ring: FAILED: the divider miscounts at " + ", ".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, RuntimeError, ValueError, OSError) as e:
        print(f"divider_ring: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
