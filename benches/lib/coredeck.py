"""Decks of the whole transistor core (circuits/rotrak_core.sp) with an ideal supply and reference
and every code and enable bit driven as a logic cell drives it (benches/lib/bitdrive.py), and the
free runs of its ring, shared by the closed-loop bench (benches/loop.py) and the acquisition bench
(benches/acq.py).

Every deck includes the corner's $SIGNOFF_HEADER (models, .temp, .param vdd rscale cscale cwire
ndiv) and $SIGNOFF_NETLIST (the leaf cells), and circuits/ring.sp and circuits/rotrak_core.sp
beside them. It starts from all nodes at 0 V (uic: the whole core has no operating point that
ngspice finds, docs/failures/loop-operating-point.md) and ramps the supply and every high control
level up in RAMP (each bit behind the kit buffer's output resistance, measured at the corner);
the bias starts within about 6 ns and the forced filter within 10 ns (their benches).

The core's ports are read from its .subckt line, so a deck serves the core as it stands: the
trim bits r0..r4 are driven from the trim code, cal_en is held low (the RC replica off) and the
digital outputs cal_q, ld_up, ld_dn and ld_cmp carry 1 fF each.

How the sequencer's choices are mirrored here (docs/architecture.md, "Loop design values"; the
logic's integer form is in rtl/rotrak_seq.sv):
- band: the SLOWEST band whose count with the filter forced to mid is at least KEEP_COUNT (85),
  the logic's rule (rtl/rotrak_seq.sv, KEEP_CNT): a frequency at least 85/80 of the target N x
  250 MHz at mid, so that the lock lies low in the band, with reach above it for the ring's
  slowing over 0 to 105 C, and the ring starts fast at the preset, where it waits for the
  reference (the counts are real-valued here, the logic's whole numbers);
- pump code: from the ring's cycle counts at the chosen band with the filter forced low, to mid
  and high (c_lo and c_mid over 160 reference cycles, c_hi over 80 and doubled: the logic's pump
  scale, bands.logic_scale), and the trim code: the count's slope where the loop operates (the
  parabola through the three counts, at the count of lock, 160), then code = round(KX / ((M0 +
  rtrim) sqrt(Q))) (rtl/rotrak_seq.sv, CALC; benches/lib/bands.py, pump_code_real); the counts
  are f x 160 Tref / N and 2 f x 80 Tref / N, real-valued here (the logic's are whole numbers).
"""
from __future__ import annotations

import math
import os
import re

import numpy as np

from . import bitdrive, lockmeas, spice

TREF = 4e-9               # 250 MHz reference period
ALPHA = 2.0e-5            # design value of alpha = Kp Kd N, A/V (docs/architecture.md)
I_LSB = 0.5e-6            # pump DAC step, A
COUNT_CYCLES = 80         # reference cycles a count of the sequencer
KEEP_COUNT = 85           # the band search keeps the slowest band whose count is at least this
FORCE_DV_RATIO = 2.0 / 7  # fhi - flo as a share of vdd (lpf.sp: 5/7 and 3/7 of vdd)
RAMP = "PWL(0 0 100p {vdd})"
T_RSTB_NS = 10.0          # the divider is held in reset until then
T_REF_NS = 2.0            # first reference rising edge
T_EDGE = 10e-12           # reference rise and fall time
FREE_T0 = 12e-9           # free runs: measured from here (bias and forcing settled) ...
FREE_SPAN = 3e-9          # ... for this long
STEPS_PER_CYCLE = 50      # max step of a run: 50 steps a cycle of the target N x 250 MHz (tool
STEP_CAP = 5e-12          # notes: for a frequency), at most 5 ps (the step trap: ASAP7 chains abort
                          # above it)
FREE_RETRY_TMAX = 2e-12   # a free run that falls into the step trap ("Timestep too small") is made
                          # again once at this max step (the free runs' step before 2026-12-20)

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
CORE = os.path.join(ROOT, "circuits", "rotrak_core.sp")
RING = os.path.join(ROOT, "circuits", "ring.sp")


def core_ports():
    """The ports of rotrak_core in SPICE order, from its .subckt line (with continuations)."""
    text = open(CORE).read()
    m = re.search(r"^\.subckt\s+rotrak_core\s+(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if not m:
        raise spice.SimError(f"{CORE}: no .subckt rotrak_core line")
    return m.group(1).replace("\n+", " ").split()


def bits(value, n, prefix, rdrv):
    """A control bus prefix0..prefix{n-1} from an integer code, each bit as a logic cell drives
    it (benches/lib/bitdrive.py): high bits rise with the supply (RAMP), through rdrv ohm."""
    return bitdrive.bus(value, n, prefix, rdrv, RAMP)


def steered_source(pin, value, rdrv):
    """A pin that a steering program sets while the run goes on (core_deck, steer): the supply
    times the DC source V{pin}_set (value 0 or 1), behind rdrv ohm as bitdrive.source drives it
    (with the supply's ramp the same waveform as RAMP or 0)."""
    if value not in (0, 1):
        raise spice.SimError(f"steered {pin}: {value} is not 0 or 1")
    return (f"V{pin}_set {pin}_set 0 {value}\n"
            + bitdrive.source(pin, "0", rdrv).replace(f"V{pin} {pin}_drv 0 0",
                                                     f"B{pin} {pin}_drv 0 V = v(vdd) * v({pin}_set)"))


def steered_bits(value, n, prefix, rdrv, steer):
    """bits(), with the bits named in steer as steered_source()s."""
    out = []
    for i in range(n):
        pin = f"{prefix}{i}"
        hi = (value >> i) & 1
        out.append(steered_source(pin, hi, rdrv) if pin in steer
                   else bitdrive.source(pin, RAMP if hi else "0", rdrv))
    return "\n".join(out)


def ref_pulse():
    """The ideal 250 MHz reference as a pulse source (rising edges at T_REF_NS + k Tref)."""
    return f"PULSE(0 {{vdd}} {T_REF_NS}n {T_EDGE:.3e} {T_EDGE:.3e} {TREF / 2 - T_EDGE:.4e} {TREF:.4e})"


def ref_pwl(vdd, tstop, t_step, delay):
    """The ideal reference as a PWL whose edges after t_step come `delay` later (the reference
    phase step): rising edges at T_REF_NS + k Tref, high for Tref/2 (mid-supply crossings),
    edges T_EDGE long. t_step should lie in a low phase, away from the edges."""
    pts = [(0.0, 0.0)]
    k = 0
    while True:
        tr = T_REF_NS * 1e-9 + k * TREF
        if tr > tstop:
            break
        d = delay if tr > t_step else 0.0
        tf = tr + TREF / 2
        df = delay if tf > t_step else 0.0
        pts += [(tr + d - T_EDGE / 2, 0.0), (tr + d + T_EDGE / 2, vdd),
                (tf + df - T_EDGE / 2, vdd), (tf + df + T_EDGE / 2, 0.0)]
        k += 1
    body = " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)
    # continuation lines of modest length
    words = body.split(" ")
    lines, cur = [], []
    for i in range(0, len(words), 2):
        cur.append(words[i] + " " + words[i + 1])
        if len(cur) == 8:
            lines.append(" ".join(cur))
            cur = []
    if cur:
        lines.append(" ".join(cur))
    return "PWL(" + "\n+ ".join(lines) + ")"


def core_deck(title, band, code, ndiv, controls, tstop, tmax, save, ref, rdrv, rtrim, extra="",
              analysis=True, steer=(), *, rref):
    """A deck of rotrak_core with an ideal supply, the reference driven through rref ohm (the
    clock buffer's output resistance, bitdrive.CLOCK_CELL) and every code and enable bit driven
    through rdrv ohm (bitdrive.py). controls: dict of fmid/flo/fhi/inj_en values as SPICE
    source specs (DC values or PWL); ref: the reference source spec ('0' for none: the pin held
    low by its driver); rtrim: the
    filter's trim code (no default: the caller has it from the RC calibration of its run).
    analysis=False leaves the tran and write out of the control block, for a run that another
    program steers (benches/lib/closed_driver.py, free_driver.py). steer: the band bits and
    controls (b0..b4, fmid, flo, fhi) that such a program sets while the run goes on: each is
    driven as the supply times the DC source V{pin}_set (0 or 1), which `alter` changes; it
    starts at the value that band or controls give it ("0" or RAMP only: the same waveform)."""
    if rtrim is None or not 0 <= int(rtrim) <= 31 or int(rtrim) != rtrim:
        raise spice.SimError(f"core_deck: trim code {rtrim!r} is not a code of 0 to 31")
    if not rref > 0:
        raise spice.SimError(f"core_deck: no reference source resistance ({rref!r})")
    ports = core_ports()
    nsel = RAMP if ndiv == 24 else "0"
    lines = [f"* {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {RING}",
             f".include {CORE}",
             f"Vdd vdd 0 {RAMP}",
             f"Vref ref_drv 0 {ref}",
             f"Rref_drv ref_drv ref {rref:.1f}",
             steered_bits(band, 5, "b", rdrv, steer),
             bits(code, 6, "c", rdrv),
             bitdrive.source("nsel", nsel, rdrv),
             bitdrive.source("bias_en", RAMP, rdrv),
             bitdrive.source("rstb", f"PWL(0 0 {T_RSTB_NS}n 0 {T_RSTB_NS + 0.01}n {{vdd}})", rdrv)]
    for name in ("inj_en", "fmid", "flo", "fhi"):
        if name in steer:
            spec = controls.get(name, "0")
            if spec not in ("0", RAMP):
                raise spice.SimError(f"core_deck: a steered {name} starts at 0 or RAMP, not {spec}")
            lines.append(steered_source(name, int(spec == RAMP), rdrv))
        else:
            lines.append(bitdrive.source(name, controls.get(name, "0"), rdrv))
    if "r0" in ports:
        lines.append(bits(rtrim, 5, "r", rdrv))
    if "cal_en" in ports:
        lines.append(bitdrive.source("cal_en", "0", rdrv))
    for out in ("cal_q", "ld_up", "ld_dn", "ld_cmp"):
        if out in ports:
            lines.append(f"C{out} {out} 0 1f")
    nodes = ["vdd" if p == "vdd" else "0" if p == "vss" else p for p in ports]
    lines += ["Xcore " + " ".join(nodes) + " rotrak_core",
              "Cload clk_out 0 20f",
              "Cdiv div 0 1f",
              extra,
              ".option method=trap",
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              f"save {save}"]
    if analysis:
        lines += [f"tran 1p {tstop:.10e} 0 {tmax:.4e} uic",
                  "write out.raw"]
    lines += [".endc",
              ".end", ""]
    return "\n".join(lines)


def run_tmax(ndiv):
    """The max step of a core run at mode ndiv: STEPS_PER_CYCLE a cycle of the target, at most
    STEP_CAP (3.33 ps at N = 24, 5 ps at N = 16)."""
    return min(STEP_CAP, float(f"{TREF / ndiv / STEPS_PER_CYCLE:.3g}"))


def run_core(work, name, tstop, keep_raw=False, trap_retry=None, log=None, **kw):
    """Write and run a core deck in work/name; return its waveforms (raises SimError on any
    failure, a missing raw file or a transient that stopped short). The raw file is removed
    unless keep_raw (design checks). The bits' source resistance is measured at the corner
    (bitdrive.resistance) unless kw gives rdrv. A run that ngspice ends with "Timestep too small"
    (the kit's step trap) is made once more at the max step trap_retry (spice.run_trap_retry:
    its first log kept as NAME_trap.log; a second trap stands; no retry without trap_retry)."""
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    raw = os.path.join(folder, "out.raw")
    if "rdrv" not in kw:
        kw["rdrv"] = bitdrive.resistance(work, log=log)
    if "rref" not in kw:
        kw["rref"] = bitdrive.resistance(work, log=log, cell=bitdrive.CLOCK_CELL)

    def write(tmax):
        if os.path.exists(raw):      # a raw file of an earlier run is never read as this one's
            os.remove(raw)
        with open(deck, "w") as f:
            f.write(core_deck(name, tstop=tstop, **dict(kw, tmax=tmax)))
        return deck

    spice.run_trap_retry(write, kw["tmax"], trap_retry, log=log)
    if not os.path.exists(raw):
        raise spice.SimError(f"{name}: no raw file written")
    data = spice.read_raw(raw)
    spice.check_reached(data["time"], tstop, name)
    if not keep_raw:
        os.remove(raw)
    return data


def free_run(work, band, ndiv, force, vdd, rtrim, log=None):
    """Free-running ring in the core (inj_en = 0), control forced by `force` (fmid/flo/fhi).
    Returns (frequency in Hz, mean control voltage). The run spans FREE_SPAN after FREE_T0;
    when that holds fewer than six output edges (a slow band), it is made again, four times as
    long (docs/failures/loop-free-run-span.md). log (a callable) gets the bit driver's resistance
    and any step-trap retry."""
    for span in (FREE_SPAN, 4 * FREE_SPAN):
        tstop = FREE_T0 + span
        data = run_core(work, f"free_b{band}_{force}", tstop, band=band, code=1, ndiv=ndiv,
                        controls={force: RAMP, "inj_en": "0"}, tmax=run_tmax(ndiv),
                        save="v(clk_out) v(xcore.vctrl)", ref="0", rtrim=rtrim,
                        trap_retry=FREE_RETRY_TMAX, log=log)
        t, v = data["time"], data["v(clk_out)"]
        ups = lockmeas.rising_crossings(t, v, vdd / 2)
        ups = ups[ups > FREE_T0]   # after the start-up of the bias, the forcing and the ring
        if len(ups) >= 6:
            break
    else:
        raise spice.SimError(f"free run band {band} {force}: only {len(ups)} output edges")
    freq = (len(ups) - 1) / (ups[-1] - ups[0])
    vc = float(np.mean(data["v(xcore.vctrl)"][t > FREE_T0]))
    return freq, vc


def band_target(ndiv):
    """The slowest frequency the band search keeps: KEEP_COUNT / COUNT_CYCLES of N x 250 MHz."""
    return ndiv / TREF * KEEP_COUNT / COUNT_CYCLES


def band_search_step(freq, target):
    """One step of the band search (pick_band's docstring) on the frequencies measured so far
    (dict code -> Hz at mid control). Returns ("measure", [codes]) for the codes to measure next,
    or ("done", band). Raises SimError when even band 0 is too slow."""
    if 8 not in freq or 24 not in freq:
        return "measure", [c for c in (8, 24) if c not in freq]
    p8, p24 = 1 / freq[8], 1 / freq[24]
    cstar = 8 + (1 / target - p8) * 16 / (p24 - p8)
    c0 = int(min(max(math.floor(cstar), 0), 30))
    first = [c for c in (c0, c0 + 1) if c not in freq]
    if first:
        return "measure", first
    known = sorted(freq)
    pair = [a for a in known if a + 1 in freq and freq[a] >= target > freq[a + 1]]
    if pair:
        return "done", pair[0]
    fastest, slowest = known[0], known[-1]
    if freq[slowest] >= target:          # every measured code is fast enough: go slower
        if slowest == 31:
            return "done", 31
        return "measure", [slowest + 1]
    if freq[fastest] < target:           # every measured code is too slow: go faster
        if fastest == 0:
            raise spice.SimError(f"target {target / 1e9:.3f} GHz above band 0 at mid")
        return "measure", [fastest - 1]
    a = max(c for c in known if freq[c] >= target)   # bracketed by codes that are not neighbours
    return "measure", [a + 1]


def search_outcomes(freq, ndiv):
    """Every band that this logic's search (the slowest band whose count at fmid is at least
    KEEP_COUNT) can end at, given the search's real-valued frequencies at fmid: a count of a
    window of 80 reference cycles reads floor(x) or floor(x) + 1 of the real count x. With the
    bracket a, a + 1 (x(a) >= K > x(a + 1), K = KEEP_COUNT): a always; a + 1 when x(a + 1) >= K - 1
    (it may read K). Returns sorted codes."""
    x = {c: f * COUNT_CYCLES * TREF / ndiv for c, f in freq.items()}
    what, band = band_search_step(freq, band_target(ndiv))
    if what != "done":
        raise spice.SimError("search_outcomes: the frequencies hold no finished band search")
    out = {band}
    if band + 1 in x and KEEP_COUNT - 1 <= x[band + 1] < KEEP_COUNT:
        out.add(band + 1)
    return sorted(out)


def pick_band(work, ndiv, vdd, log, rtrim):
    """The slowest band whose count at mid control is at least KEEP_COUNT (module docstring).

    The ring's period is close to linear in the code (a binary bank), so the search interpolates:
    codes 8 and 24 first, then the two codes around the interpolated target, then one code at a
    time until two neighbouring codes bracket the target (or the end of the bank is reached):
    band_search_step. One ngspice run at a time. Returns (band, its frequency, the frequencies
    measured)."""
    target = band_target(ndiv)
    freq = {}
    for _ in range(40):
        what, arg = band_search_step(freq, target)
        if what == "done":
            return arg, freq[arg], freq
        for c in sorted(set(arg)):
            freq[c] = free_run(work, c, ndiv, "fmid", vdd, rtrim, log=log)[0]
            log(f"band {c:2d} at mid control: {freq[c] / 1e9:.4f} GHz")
    raise spice.SimError("band search did not end")


FIRST_T0 = FREE_T0 + 4e-9  # steered presets: the first band measured from here (the forced control
                         # is still 1.8 mV short of its settled level at FREE_T0 at tt: 0.3972 V at
                         # 12 to 15 ns against 0.3987 V at 16 to 19 ns and 0.3990 V after;
                         # docs/failures/loop-bench-cost.md), so that every band sees it settled
BAND_SETTLE = 1e-9       # ... a band measured this long after its bits are set
FORCE_SETTLE = FREE_T0   # ... and a forced level this long after it is set (as from power-up)
STEER_BITS = ("b0", "b1", "b2", "b3", "b4", "fmid", "flo", "fhi")
STEER_RETRY = (0.8,)     # a steered presets run that falls into the step trap is made again at
                         # this share of its max step, then at FREE_RETRY_TMAX (at ff, N = 16 the
                         # 5 ps and 4.75 ps runs fell in, 4.0 ps passed: docs/failures/
                         # loop-bench-cost.md)


def steered_presets(work, ndiv, vdd, rtrim, log, name="presets"):
    """The band search and the Kd runs of pick_band and free_run as one run, steered while it
    runs (benches/lib/free_driver.py): the start-up once, then each band of the search SPAN after
    BAND_SETTLE of its own, then the filter forced low and high at the chosen band, each
    FORCE_SETTLE after it is set. Returns a dict: band, freq (the frequency of every band measured
    at mid), and fmid, flo, fhi: the band's (frequency, mean control voltage) with the filter
    forced to mid, low and high. A run that falls into the step trap is made again at each of
    STEER_RETRY x its max step and FREE_RETRY_TMAX in turn."""
    import json
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    plan_path = os.path.join(folder, "plan.json")
    result = os.path.join(folder, "presets.json")
    driver = os.path.join(os.path.dirname(os.path.abspath(__file__)), "free_driver.py")
    rdrv = bitdrive.resistance(work, log=log)
    rref = bitdrive.resistance(work, log=log, cell=bitdrive.CLOCK_CELL)
    first = band_search_step({}, band_target(ndiv))[1][0]

    def write(tmax):
        if os.path.exists(result):
            os.remove(result)
        plan = dict(ndiv=ndiv, vdd=vdd, t0=FIRST_T0, span=FREE_SPAN, band_settle=BAND_SETTLE,
                    force_settle=FORCE_SETTLE, target=band_target(ndiv), tmax=tmax,
                    first_band=first, tstop_max=FREE_T0 + 40 * (BAND_SETTLE + 16 * FREE_SPAN))
        with open(plan_path, "w") as f:
            json.dump(plan, f, indent=1)
        with open(deck, "w") as f:
            f.write(core_deck(name, band=first, code=1, ndiv=ndiv,
                              controls={"fmid": RAMP, "inj_en": "0"}, tstop=plan["tstop_max"],
                              tmax=tmax, save="v(clk_out) v(xcore.vctrl)", ref="0", rdrv=rdrv,
                              rtrim=rtrim, analysis=False, steer=STEER_BITS, rref=rref))
        return deck

    def runner(deck_path, log_path):
        return spice.run_driver(deck_path, log_path, plan_path, outputs=("presets.json",),
                                driver=driver)

    tmax = run_tmax(ndiv)
    retries = [r * tmax for r in STEER_RETRY] + [FREE_RETRY_TMAX]
    spice.run_trap_retry(write, tmax, [r for r in retries if r < tmax], log=log, runner=runner)
    if not os.path.isfile(result):
        raise spice.SimError(f"{name}: the driver wrote no record")
    rec = json.load(open(result))
    freq = {int(k): v for k, v in rec["freq"].items()}
    vc = {int(k): v for k, v in rec["vc"].items()}
    band = int(rec["band"])
    if band not in freq or band not in vc:
        raise spice.SimError(f"{name}: band {band} chosen but not measured at mid")
    for c in sorted(freq):
        log(f"band {c:2d} at mid control: {freq[c] / 1e9:.4f} GHz")
    return dict(band=band, freq=freq, fmid=(freq[band], vc[band]), flo=tuple(rec["flo"]),
                fhi=tuple(rec["fhi"]))


def pump_code(f_lo, f_hi, ndiv, f_mid=None, rtrim=None):
    """The sequencer's pump code from the ring's frequencies with the filter forced low, high and
    (f_mid) to mid at the chosen band, and the filter's trim code (module docstring). Returns
    (code, c_lo, c_hi); c_lo and c_hi are the counts over 80 reference cycles, real-valued (the
    rule itself runs on the logic's pump scale: bands.logic_scale).

    The rule is the logic's (rtl/rotrak_seq.sv, CALC; benches/lib/bands.py, pump_code_real, which
    this calls): the count's slope where the loop operates (the parabola through the three counts,
    at the count of lock), then code = round(KX / ((M0 + rtrim) sqrt(Q))). Without f_mid (the
    secant alone) or rtrim (the nominal 12) the code is not the logic's: a caller that mirrors the
    sequencer passes both."""
    from . import bands
    c_lo = f_lo * COUNT_CYCLES * TREF / ndiv
    c_hi = f_hi * COUNT_CYCLES * TREF / ndiv
    if not c_hi > c_lo:
        raise spice.SimError(f"no tuning: count {c_lo:.2f} at flo, {c_hi:.2f} at fhi")
    # the logic counts c_lo and c_mid over 160 cycles and doubles c_hi (bands.logic_scale)
    x_lo, x_mid, x_hi = bands.logic_scale(f_lo, f_hi if f_mid is None else f_mid, f_hi, ndiv)
    code = bands.pump_code_real(x_lo, x_hi, None if f_mid is None else x_mid, rtrim)
    return code, c_lo, c_hi


def plot_lock(folder, corner, ndiv, t, vctrl, cyc, lk, t_rel, title=None, name=None, t_step=None):
    """The lock transient: control voltage, and e_k per reference cycle, against time after release.
    Written to folder/name (default lock_N.png)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, dpi=100)
    a1.plot((t - t_rel) * 1e9, vctrl, lw=0.8)
    a1.set_ylabel("vctrl (V)")
    a1.set_title(title or f"rotrak closed loop, transistors, {corner}, N = {ndiv}: lock transient",
                 fontsize=9)
    a2.plot((cyc.t_ref - t_rel) * 1e9, cyc.e * 1e12, ".-", ms=3, lw=0.6)
    a2.axhline(10, color="0.5", lw=0.6, ls="--")
    a2.axhline(-10, color="0.5", lw=0.6, ls="--")
    if lk.locked:
        a2.axvline(lk.lock_time * 1e9, color="g", lw=0.8, label="in lock from here")
    if t_step is not None:
        a2.axvline((t_step - t_rel) * 1e9, color="r", lw=0.8, label="20 ps reference step")
    if lk.locked or t_step is not None:
        a2.legend(fontsize=7, loc="upper right")
    a2.set_ylabel("e_k (ps)")
    a2.set_xlabel("time after release (ns)")
    a2.set_ylim(-60, 60)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(folder, name or f"lock_{ndiv}.png"))
    plt.close(fig)
