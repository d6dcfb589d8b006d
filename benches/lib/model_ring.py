"""Injection timing of the rotrak ring for the loop model: the injection mux's path difference and
the injected ring's memory, measured on the transistor ring at the corner, and the two parameters
of model/osc.va (gref, mem) that give the model ring the same two figures.

Figures (measure, SI units):
  d_mux    the path difference: the delay from refc's rising edge to y's falling edge with selm
           high (the injected edge), t_ref_y, less the delay from fb's rising edge to y's falling
           edge with selm low (the ring's own edge), t_fb_y, both at vdd/2. t_ref_y is the mean
           over the settled injections before the kick (N_PRE - 2 and N_PRE - 1), t_fb_y the mean
           over the free run's edges.
  m        the injection's memory: after a phase step of KICK on the reference (every edge from
           injection N_PRE on late by it), W_k = (injected period) - T, T the free period, and
           x_k = W_k - W_{N_PRE-1} for the N_POST injections from the kicked one on; m is the
           least-squares m of x_{k+1} = -m x_k (handback.fit_memory, as the hand-back bench's kick
           runs), m_residual its residual. W is the injected period's excess over the free
           period, -e_k of benches/lib/lockmeas.py without the mean of the other periods, which
           would count the first period after each injection in a cycle of K_CYCLE periods
           (1/3 of it) where the loop's N counts it 1/15 or 1/23.

The transistor decks (_deck): the ring (circuits/ring.sp) at `band` (bits through the bit
driver's resistance, bitdrive) and `vctrl` (a source), loaded as benches/lib/model_meas.py's
ring_meas deck loads it (the divider clocked by out, the select gate, the PFD, the lock sense, the
output buffer into 20 fF, {cwire} on out and fb) and wired as circuits/rotrak_core.sp wires it:
the reference pin from a PWL through the clock buffer's resistance (bitdrive.CLOCK_CELL) onto
`ref` with {cwire}, refbuf (refc to the mux and the PFD, refs to the select gate and the lock
sense), the select gate's selm onto the mux, the core's wire loads on sel, selm, last and the
PFD's and the lock sense's outputs. Two transients at TMAX (the kit's step trap: made again at
TMAX_RETRY, spice.run_trap_retry):
  1. free run (inj_en = 0, ref low): T (the out period from FREE_T0 on), t_fb_y, and the ring's
     phase (its last fb rise and out fall), which places the injections of run 2;
  2. kick run: the same ring from the same start with inj_en = 1, injected every K_CYCLE periods:
     the reference pin rises at the ring's predicted natural fb rise (F_j = the free run's phase
     continued, T_ref = K_CYCLE T: the injected ring then sits where e_k is near 0, as in lock)
     and stays high for half a reference period; the select gate's `last` is a pulse from a
     source through the bit driver's resistance, high from out's falling edge in cycle N-2 to its
     falling edge in cycle N-1 (plus T_CQ), as the divider's retimed `last` is
     (docs/architecture.md, "Ring and injection timing"), so the real select gate sets sel and
     selm on y's rise and releases them as in lock. N_PRE injections (the first, then settling),
     then the reference's phase steps by KICK, N_POST injections from the kicked one on.
K_CYCLE = 4 periods in place of the loop's N: the ring's state after an injection has settled
before the next (tt, N = 16, band 13, 0.4 V, this measurement with K_CYCLE = 16 = N: d_mux
-11.688 ps, m 0.100; with 4: -11.689 ps, 0.106; with 3: m 0.106; at a 1 ps max step d_mux and m
within 0.1 ps and 0.003 of the 2 ps step's), and 4 periods cost a quarter of 16.

The model (model_params): osc.va alone with selgate.va (the model loop's own select gate) in a
small deck, driven the same way: a free run (sel low) for T, the phase and t_fb_y; then a kick run
with the same K_CYCLE, N_PRE, N_POST and KICK, `last` the same pulse from a source, and the
reference a train of the model bench's own edges (model_deck.ref_source's tanh edge at F_REF,
each rising edge placed at the model ring's natural fb rise plus the transistor's settled wait,
so that the model starts where the transistor sat; N_PRE_MODEL injections before the kick, the
same kick and N_POST after it). d_mux and m are measured by the same
functions on it; (gref, mem) solved by Newton steps with a Broyden update (_solve, MAX_MODEL_RUNS
runs at most) until within D_TOL and M_TOL, else MeasError. The free period with the solved
parameters must equal that of the neutral block (gref = 1, mem = 0) within FREE_TOL: the new
parameters act only while sel is high, so model_deck.KAPPA stays valid.

Cost (one thread, 2 ps max step): the free run about 700 points (N = 16) or 520 (N = 24), the
kick run about 4100 (N = 16, 7.8 ns) or 3000 (N = 24); 20 to 30 s of ngspice at tt, ss and ff,
and the model's runs under 0.5 s each (2 to 3 s with OpenVAF).
"""
from __future__ import annotations

import math
import os
import time

import numpy as np

from . import bitdrive, model_deck, model_meas, model_sel, spice
from .handback import fit_memory
from .lockmeas import LockMeasError

MeasError = model_meas.MeasError
ROOT = model_meas.ROOT
RING = os.path.join(ROOT, "circuits", "ring.sp")

F_REF = 250e6           # the specification's reference: in lock the ring runs at N x F_REF
K_CYCLE = 4             # reference period of the kick run in ring periods (module docstring)
KICK = 20e-12           # the reference's phase step (the loop bench's step, the hand-back bench's
                        # large kick: its response stands well above the edges' numerical scatter)
N_PRE = 4               # injections before the kick: the first, then three to settle (at tt,
                        # N = 24 two left 0.42 ps between the two before the kick)
N_POST = 4              # injections from the kicked one on (x_0 .. x_3: three pairs to fit)
N_PRE_MODEL = 6         # the same in the model's kick runs, which cost little: the model starts
                        # from the transistor's settled wait, whose d_mux it has only once solved
TMAX = 2e-12            # max step (the step trap's limit: tool notes)
TMAX_RETRY = 1e-12      # a trapped run made again at this step
T_VDD = 20e-12          # supply and bit ramps at the start
FREE_T0 = 0.25e-9       # the free ring's periods counted from here (its second period after the
                        # start lay within 0.1 ps of the fourth at tt)
FREE_PERIODS = 3        # whole periods of the free run at least
PERIOD_TOL = 0.10       # the free ring within 10 % of N x F_REF (a band and control near lock)
T_FIRST = 0.6e-9        # the first injection's natural edge at or after this
REF_EDGE = 10e-12       # the reference pin's PWL edges (the hand-back bench's)
LAST_EDGE = 20e-12      # the `last` pulse's PWL edges (a logic edge behind the bit driver)
T_CQ = 15e-12           # `last` after out's falling edge (the divider's retiming flop clocks
                        # on out's fall: order of its clock-to-Q)
SETTLE_TOL = 0.3e-12    # W of the two injections before the kick within this of each other
REFC_MAX = 100e-12      # refbuf's refc edge within this after the pin's (about 10 to 25 ps)
RES_MAX = 0.3           # the memory fit's residual at most this (else not a geometric response)
D_TOL = 0.3e-12         # the model's d_mux within this of the transistor's (the brief)
M_TOL = 0.03            # the model's m within this of the transistor's
D_AIM = 0.05e-12        # the solver stops once both are within these
M_AIM = 0.005
MAX_MODEL_RUNS = 10     # kick runs of the model at most (the first at the neutral block)
FREE_TOL = 1e-4         # the model's free period with (gref, mem) against the neutral block's
MODEL_TMAX = 1e-12      # the model decks' max step (osc.va's pace = 1: at most tpace = 1 ps)
MODEL_FREE_NS = 2.0     # the model's free run (from all nodes at 0, uic) ...
MODEL_T0 = 0.8e-9       # ... its periods counted from here
MODEL_FIRST = 1.2e-9    # the model kick run's first injection at or after this
FIG_KEYS = ("d_mux", "m", "t_ref_y", "t_fb_y", "period", "wait", "band", "vctrl", "ndiv")


# ---------------------------------------------------------------- edges and the figures (pure)

def rising(t, v, level):
    """Times at which v rises through level (linear interpolation)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def falling(t, v, level):
    return rising(t, -np.asarray(v, float), -level)


def first_after(edges, t0, within, what):
    """The first of `edges` after t0; MeasError unless it lies within `within` of t0."""
    e = np.asarray(edges, float)
    e = e[e > t0]
    if e.size == 0 or e[0] - t0 > within:
        raise MeasError(f"{what}: no edge within {within * 1e12:.0f} ps after "
                        f"{t0 * 1e9:.4f} ns")
    return float(e[0])


def free_figures(t_out, t_fb, t_out_fall, t_y_fall, t0, n_min=FREE_PERIODS):
    """The free ring's period (mean over the whole out periods from t0 on), its phase (the last fb
    rising edge and out falling edge) and the ring's own mux delay t_fb_y: for each fb rising edge
    from t0 on, to the first y falling edge after it (within half a period)."""
    ro = np.asarray(t_out, float)
    ro = ro[ro > t0]
    if ro.size < n_min + 1:
        raise MeasError(f"free run: {max(ro.size - 1, 0)} whole periods after "
                        f"{t0 * 1e9:.2f} ns (need {n_min})")
    per = float((ro[-1] - ro[0]) / (ro.size - 1))
    fb = np.asarray(t_fb, float)
    fb = fb[fb > t0]
    yf = np.asarray(t_y_fall, float)
    d = [first_after(yf, f, per / 2, "free run, y after fb") - f for f in fb
         if np.any(yf > f)]
    of = np.asarray(t_out_fall, float)
    of = of[of > t0]
    if len(d) < n_min or of.size == 0:
        raise MeasError(f"free run: {len(d)} fb -> y edges, {of.size} out falls after t0")
    return {"period": per, "t_fb_y": float(np.mean(d)), "t_fb_y_all": np.array(d),
            "fb0": float(fb[-1]), "out_fall0": float(of[-1])}


def schedule(fb0, out_fall0, period, t_first, k_cycle, n_pre, n_post, kick, lead=0.0):
    """The injections of a kick run: for each, the natural fb rise F_j (the free run's phase
    continued: fb0 + (n0 + j k_cycle) period, the first at or after t_first), the reference's
    rising edge F_j + lead + (kick from injection n_pre on) and its falling edge half a reference
    period later, and `last`'s pulse: from out's falling edge in cycle N-2 to the one in cycle
    N-1 (each + T_CQ), moved with the ring by the kick of the injection before it. Returns a list
    of dicts (f, r, r_fall, last_on, last_off)."""
    n0 = math.ceil((t_first - fb0) / period)
    dof = (out_fall0 - fb0) % period          # out's fall after fb's rise, within a period
    out = []
    for j in range(n_pre + n_post):
        f = fb0 + (n0 + j * k_cycle) * period
        sh = kick if j >= n_pre else 0.0
        sh_prev = kick if j - 1 >= n_pre else 0.0
        r = f + lead + sh
        on = f - 2 * period + dof + T_CQ + sh_prev
        out.append({"f": f, "r": r, "r_fall": r + k_cycle * period / 2, "last_on": on,
                    "last_off": on + period})
    return out


def pwl(points):
    """A PWL spec from (t, level) pairs (levels are strings: '0', '{vdd}')."""
    return "PWL(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def ref_points(sched, edge=REF_EDGE):
    pts = [(0.0, "0")]
    for s in sched:
        pts += [(s["r"] - edge / 2, "0"), (s["r"] + edge / 2, "{vdd}"),
                (s["r_fall"] - edge / 2, "{vdd}"), (s["r_fall"] + edge / 2, "0")]
    return pts


def last_points(sched, edge=LAST_EDGE):
    pts = [(0.0, "0")]
    for s in sched:
        pts += [(s["last_on"] - edge / 2, "0"), (s["last_on"] + edge / 2, "{vdd}"),
                (s["last_off"] - edge / 2, "{vdd}"), (s["last_off"] + edge / 2, "0")]
    return pts


def injections(t_ref, t_inner, t_y_fall, t_out, t_fb, sel_at, period, k_cycle, vdd,
               inner_max=REFC_MAX, what="kick run"):
    """The injections of a kick run, one per reference rising edge t_ref (the pin's, or the model's
    ref itself with t_inner = t_ref): the inner reference edge (refc) within inner_max after it;
    the injected y fall, the first after that edge within half a period; the injected out edge,
    the first out rise after the y fall within half a period; the out rise before it. sel_at(t)
    is the mux's select (selm, or the model's sel) at t: it must be high at the inner edge and
    at the y fall. Between two injected edges there must be k_cycle out periods (no injection
    dropped or doubled). Returns a dict of arrays: t_ref_y (inner edge to y), W (injected period
    less period), wait (inner edge less the last fb rise before it), inner_delay, inj."""
    out = np.asarray(t_out, float)
    fb = np.asarray(t_fb, float)
    rows = []
    for r in np.asarray(t_ref, float):
        c = first_after(t_inner, r - 1e-15, inner_max, f"{what}, inner reference after the pin")
        y = first_after(t_y_fall, c, period / 2, f"{what}, injected y fall")
        inj = first_after(out, y, period / 2, f"{what}, injected out rise")
        prev = out[out < inj]
        f = fb[fb < c]
        if prev.size == 0 or f.size == 0:
            raise MeasError(f"{what}: no out or fb rise before the injection at {r * 1e9:.4f} ns")
        for tt, name in ((c, "the reference edge"), (y, "the injected y fall")):
            if not sel_at(tt) > vdd / 2:
                raise MeasError(f"{what}: the mux's select low at {name} ({tt * 1e9:.4f} ns)")
        rows.append((c - r, y - c, inj - prev[-1] - period, c - f[-1], inj))
    a = np.array(rows)
    cnt = [np.sum((out > a[i - 1, 4] + 1e-15) & (out <= a[i, 4] + 1e-15)) for i in range(1, len(a))]
    bad = [i + 1 for i, c in enumerate(cnt) if c != k_cycle]
    if bad:
        raise MeasError(f"{what}: injections {bad} end cycles of {[cnt[i - 1] for i in bad]} out "
                        f"periods, not {k_cycle}")
    return {"inner_delay": a[:, 0], "t_ref_y": a[:, 1], "W": a[:, 2], "wait": a[:, 3],
            "inj": a[:, 4]}


def kick_figures(inj, t_fb_y, n_pre=N_PRE, what="kick run"):
    """d_mux, m and their inputs from injections() (module docstring); the two injections before
    the kick must agree within SETTLE_TOL (a settled ring), the fit's residual be at most
    RES_MAX."""
    w = inj["W"]
    if w.size < n_pre + 3:
        raise MeasError(f"{what}: {w.size} injections (need {n_pre + 3})")
    settle = float(abs(w[n_pre - 1] - w[n_pre - 2]))
    if settle > SETTLE_TOL:
        raise MeasError(f"{what}: W of the two injections before the kick {w[n_pre - 2] * 1e12:+.3f}"
                        f" and {w[n_pre - 1] * 1e12:+.3f} ps: not settled within "
                        f"{SETTLE_TOL * 1e12:.2f} ps")
    try:
        m, res = fit_memory(w[n_pre:], w[n_pre - 1])
    except LockMeasError as e:
        raise MeasError(f"{what}: {e}") from None
    if not res <= RES_MAX:
        raise MeasError(f"{what}: memory fit residual {res:.3f} above {RES_MAX} (the response "
                        "is not geometric)")
    t_ref_y = float(np.mean(inj["t_ref_y"][n_pre - 2:n_pre]))
    return {"d_mux": t_ref_y - t_fb_y, "m": m, "m_residual": res, "t_ref_y": t_ref_y,
            "t_fb_y": t_fb_y, "x": w[n_pre:] - w[n_pre - 1], "settle": settle,
            "wait": float(np.mean(inj["wait"][n_pre - 2:n_pre])),
            "t_ref_y_kicked": float(inj["t_ref_y"][n_pre])}


# ---------------------------------------------------------------- the transistor ring

def _deck(title, header, netlist, vdd, band, vctrl, ndiv, tstop, tmax, rdrv, rref, inj_en,
          ref_spec, last_spec, raw):
    ramp = f"PWL(0 0 {T_VDD:.3e} {{vdd}})"
    bits = bitdrive.bus(band, 5, "b", rdrv, ramp)
    src = "\n".join([bitdrive.source("nsel", ramp if ndiv == 24 else "0", rdrv),
                     bitdrive.source("inj_en", ramp if inj_en else "0", rdrv),
                     bitdrive.source("rstb", ramp, rdrv),
                     bitdrive.source("last", last_spec, rdrv)])
    return f"""* {title} (written by benches/lib/model_ring.py)
.include {header}
.include {netlist}
.include {RING}
Vdd vdd 0 {ramp}
Vc vctrl 0 {vctrl:.6f}
{bits}
{src}
Vref ref_drv 0 {ref_spec}
Rref_drv ref_drv ref {rref:.1f}
Xrb   vdd 0 ref refc refs refbuf
Xring vdd 0 vctrl refc selm b0 b1 b2 b3 b4 out fb y ring
* the divider as out's load (its own `last` drives only its wire: the select gate's comes from
* the source above, timed for the kick run's cycles of K_CYCLE periods)
Xdiv  vdd 0 out nsel rstb div lastd divider
Xsel  vdd 0 last y refs inj_en sel out fb selm sel_gate
Xpfd  vdd 0 refc fb sel up upb dn dnb pfd
Xls   vdd 0 refs fb sel up dn ld_up ld_dn ld_cmp lock_sense
Xbuf  vdd 0 out clk_out outbuf
Cload clk_out 0 20f
* the core's wire loads on these nets (rotrak_core.sp)
Cw_ref ref 0 {{cwire}}
Cw_vctrl vctrl 0 {{cwire}}
Cw_out out 0 {{cwire}}
Cw_fb fb 0 {{cwire}}
Cw_sel sel 0 {{cwire}}
Cw_selm selm 0 {{cwire}}
Cw_last last 0 {{cwire}}
Cw_lastd lastd 0 {{cwire}}
Cw_div div 0 {{cwire}}
Cw_up up 0 {{cwire}}
Cw_upb upb 0 {{cwire}}
Cw_dn dn 0 {{cwire}}
Cw_dnb dnb 0 {{cwire}}
Cw_ldup ld_up 0 {{cwire}}
Cw_lddn ld_dn 0 {{cwire}}
Cw_ldcmp ld_cmp 0 {{cwire}}
Cw_clk clk_out 0 {{cwire}}
.option method=trap
.control
set num_threads=1
set filetype=binary
save v(out) v(fb) v(y) v(ref) v(refc) v(selm)
tran 1p {tstop:.10e} 0 {tmax:.3e}
write {os.path.basename(raw)}
.endc
.end
"""


def _run(work, name, log, **kw):
    """One transistor transient (the step trap: once more at TMAX_RETRY); returns (data, seconds,
    max step)."""
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    raw = os.path.join(folder, name + ".raw")

    def write(tmax):
        if os.path.exists(raw):
            os.remove(raw)
        with open(deck, "w") as f:
            f.write(_deck(title=name, tmax=tmax, raw=raw, **kw))
        return deck

    t0 = time.time()
    _, step = spice.run_trap_retry(write, TMAX, TMAX_RETRY, log=log)
    sec = time.time() - t0
    if not os.path.exists(raw):
        raise MeasError(f"{name}: no raw file written")
    data = spice.read_raw(raw)
    os.remove(raw)
    spice.check_reached(data["time"], kw["tstop"], name)
    return data, sec, step


def free_run(work, header, netlist, vdd, band, vctrl, ndiv, log=print, t_guess=None):
    """The free ring at (band, vctrl) (run 1 of the module docstring): free_figures, with the
    time taken and the points. The run lasts FREE_PERIODS + 1.2 periods of t_guess after FREE_T0
    (default: the period of N x F_REF, PERIOD_TOL longer)."""
    rdrv = bitdrive.resistance(work, header)
    rref = bitdrive.resistance(work, header, cell=bitdrive.CLOCK_CELL)
    t_guess = t_guess or (1 + PERIOD_TOL) / (ndiv * F_REF)
    tstop = FREE_T0 + (FREE_PERIODS + 1.2) * t_guess
    d, sec, step = _run(work, f"free_b{band}", log, header=header, netlist=netlist, vdd=vdd,
                        band=band, vctrl=vctrl, ndiv=ndiv, tstop=tstop, rdrv=rdrv, rref=rref,
                        inj_en=False, ref_spec="0", last_spec="0")
    t, h = d["time"], vdd / 2
    if np.max(d["v(selm)"][t > FREE_T0]) > 0.1 * vdd:
        raise MeasError("free run: selm rose with inj_en low")
    fr = free_figures(rising(t, d["v(out)"], h), rising(t, d["v(fb)"], h),
                      falling(t, d["v(out)"], h), falling(t, d["v(y)"], h), FREE_T0)
    fr.update(seconds=sec, points=int(t.size), tmax=step)
    return fr


def measure(work, header, netlist, vdd, band, vctrl, ndiv, log=print):
    """The transistor ring's d_mux and m at (band, vctrl) (module docstring). Returns a dict:
    d_mux, m, m_residual (s, -, -), t_ref_y, t_fb_y (the two delays), period (the free ring's T),
    wait (refc's rise after fb's natural rise, settled, before the kick), x (the response),
    settle, t_ref_y_kicked, refc_delay (refc after the pin), band, vctrl, ndiv, kick, k_cycle,
    seconds and points of the two runs."""
    os.makedirs(work, exist_ok=True)
    text = model_meas.netlist_text(netlist)
    for c in ("inj_mux", "starved_inv", "cap_bank", "divider", "sel_gate", "pfd", "outbuf",
              "lock_sense", "refbuf"):
        if model_meas.subckt_ports(text, c) is None:
            raise MeasError(f"the netlist holds no {c}")
    if ndiv not in (16, 24):
        raise MeasError(f"ndiv {ndiv}: the divider has 16 and 24")
    fr = free_run(work, header, netlist, vdd, band, vctrl, ndiv, log=log)
    per = fr["period"]
    target = 1 / (ndiv * F_REF)
    if abs(per / target - 1) > PERIOD_TOL:
        raise MeasError(f"band {band} at {vctrl:.4f} V runs {1 / per / 1e9:.4f} GHz, not within "
                        f"{100 * PERIOD_TOL:.0f} % of N x {F_REF / 1e6:.0f} MHz = "
                        f"{1 / target / 1e9:.4f} GHz")
    log(f"model_ring: free ring, band {band} at {vctrl:.4f} V: T = {per * 1e12:.3f} ps "
        f"({1 / per / 1e9:.4f} GHz, {100 * (target / per - 1):+.2f} % against N x F_REF), "
        f"fb -> y {fr['t_fb_y'] * 1e12:.3f} ps; {fr['points']} points, {fr['seconds']:.1f} s")
    sched = schedule(fr["fb0"], fr["out_fall0"], per, T_FIRST, K_CYCLE, N_PRE, N_POST, KICK)
    tstop = sched[-1]["r"] + 0.6 * per
    rdrv = bitdrive.resistance(work, header)
    rref = bitdrive.resistance(work, header, cell=bitdrive.CLOCK_CELL)
    d, sec, step = _run(work, f"kick_b{band}", log, header=header, netlist=netlist, vdd=vdd,
                        band=band, vctrl=vctrl, ndiv=ndiv, tstop=tstop, rdrv=rdrv, rref=rref,
                        inj_en=True, ref_spec=pwl(ref_points(sched)),
                        last_spec=pwl(last_points(sched)))
    t, h = d["time"], vdd / 2
    t_pin = rising(t, d["v(ref)"], h)
    if t_pin.size != len(sched):
        raise MeasError(f"kick run: {t_pin.size} reference edges at the pin, not {len(sched)}")
    selm = d["v(selm)"]
    inj = injections(t_pin, rising(t, d["v(refc)"], h), falling(t, d["v(y)"], h),
                     rising(t, d["v(out)"], h), rising(t, d["v(fb)"], h),
                     lambda x: float(np.interp(x, t, selm)), per, K_CYCLE, vdd)
    log(f"model_ring: kick run ({len(sched)} injections every {K_CYCLE} periods, "
        f"{KICK * 1e12:.0f} ps step at injection {N_PRE}): refc -> y "
        + " ".join(f"{v * 1e12:.3f}" for v in inj["t_ref_y"]) + " ps; W "
        + " ".join(f"{v * 1e12:+.3f}" for v in inj["W"]) + " ps; refc after fb's rise "
        + " ".join(f"{v * 1e12:.2f}" for v in inj["wait"]) + " ps; refc after the pin "
        f"{np.mean(inj['inner_delay']) * 1e12:.2f} ps; {t.size} points, {sec:.1f} s")
    figs = kick_figures(inj, fr["t_fb_y"])
    figs.update(period=per, band=int(band), vctrl=float(vctrl), ndiv=int(ndiv), kick=KICK,
                k_cycle=K_CYCLE, refc_delay=float(np.mean(inj["inner_delay"])),
                W=inj["W"], seconds=(fr["seconds"], sec), points=(fr["points"], int(t.size)),
                tmax=(fr["tmax"], step))
    log(f"model_ring: transistor d_mux = {figs['d_mux'] * 1e12:+.3f} ps (refc -> y "
        f"{figs['t_ref_y'] * 1e12:.3f} ps, fb -> y {figs['t_fb_y'] * 1e12:.3f} ps); m = "
        f"{figs['m']:+.4f} (residual {figs['m_residual']:.3f}; response "
        + " ".join(f"{v * 1e12:+.3f}" for v in figs["x"]) + " ps)")
    return figs


# ---------------------------------------------------------------- the model ring

def edge_time_constant(f_ref=F_REF, a=None):
    """The time constant of model_deck.ref_source's edges: vdd/2 (1 + tanh(A sin(2 pi f t)))
    is vdd/2 (1 + tanh(t / tau)) near a rising crossing, tau = 1 / (2 pi A f)."""
    a = model_deck.REF_A if a is None else a
    return 1.0 / (2 * math.pi * a * f_ref)


def model_ref_expr(sched, tau):
    """The model deck's reference: one tanh edge of the model bench's shape at each rising and
    falling edge of the schedule (no breakpoints)."""
    terms = [f"tanh((time-{s['r']:.9e})/{tau:.6e})-tanh((time-{s['r_fall']:.9e})/{tau:.6e})"
             for s in sched]
    return "{vdd}*0.5*(" + "+".join(terms) + ")"


def osc_line_part(p, p24=None):
    """The "key=value" part of osc.va's .model line for the injection timing (appended to
    model_deck.osc_model_line's): p the pair for nsel low (N = 16), p24 for nsel high (N = 24);
    p24 None gives both modes p's pair, for a deck whose nsel never changes (this module's own
    model decks tie it low; a run at one N uses only that N's pair). Every key required
    (ModelError)."""
    out = []
    for q, sfx in ((p, ""), (p if p24 is None else p24, "24")):
        missing = [k for k in ("gref", "mem") if k not in q]
        if missing:
            raise model_deck.ModelError(f"the model ring's injection timing lacks "
                                        f"{', '.join(missing)}")
        g, m = float(q["gref"]), float(q["mem"])
        if not (math.isfinite(g) and g > 0 and math.isfinite(m)):
            raise model_deck.ModelError(f"gref {g}, mem {m}: not a valid injection timing")
        out.append(f"gref{sfx}={g:.6g} mem{sfx}={m:.6g}")
    return " ".join(out)


def _model_deck(name, osc_line, sel_line, osdi, vdd, band, vctrl, tstop, ref_expr, last_spec,
                inj_en, raw):
    bits = "\n".join(f"Vb{i} b{i} 0 {'{vdd}' if (band >> i) & 1 else 0}" for i in range(5))
    return f"""* {name}: the model ring alone (written by benches/lib/model_ring.py)
.param vdd={vdd:.6f}
Vdd vdd 0 {{vdd}}
Vc vctrl 0 {vctrl:.6f}
{bits}
Bref ref 0 V = {ref_expr}
Vlast last 0 {last_spec}
Vinj inj_en 0 {'{vdd}' if inj_en else 0}
Vfine fine 0 {{vdd}}
Vpace pace 0 {{vdd}}
Nosc vdd 0 vctrl ref sel b0 b1 b2 b3 b4 out fb y fine pace 0 rc fc osc_m
Nsel vdd 0 last y ref inj_en sel out fb selm sel_m
{osc_line}
{sel_line}
.option method=trap
.control
pre_osdi {os.path.abspath(osdi['osc'])}
pre_osdi {os.path.abspath(osdi['selgate'])}
set num_threads=1
set filetype=binary
save v(out) v(fb) v(y) v(ref) v(sel) v(selm)
tran 0.5p {tstop:.10e} 0 {MODEL_TMAX:.3e} uic
write {os.path.basename(raw)}
.endc
.end
"""


class ModelRing:
    """The model ring's decks at one (band, vctrl): free() and kick(gref, mem)."""

    def __init__(self, work, osdi, osc_params, sel_params, vdd, band, vctrl, lead, log=print):
        self.work, self.osdi, self.osc, self.vdd = work, osdi, osc_params, vdd
        self.sel = sel_params
        self.band, self.vctrl, self.lead, self.log = band, vctrl, lead, log
        self.runs, self.seconds = 0, 0.0
        os.makedirs(work, exist_ok=True)

    def _line(self, gref, mem):
        return (model_deck.osc_model_line(self.osc) + " "
                + osc_line_part({"gref": gref, "mem": mem}))

    def _run(self, name, tstop, gref, mem, ref_expr, last_spec, inj_en):
        raw = os.path.join(self.work, name + ".raw")
        deck = os.path.join(self.work, name + ".sp")
        if os.path.exists(raw):
            os.remove(raw)
        with open(deck, "w") as f:
            f.write(_model_deck(name, self._line(gref, mem), model_sel.model_line(self.sel),
                                self.osdi, self.vdd, self.band,
                                self.vctrl, tstop, ref_expr, last_spec, inj_en, raw))
        t0 = time.time()
        spice.run(deck)
        self.seconds += time.time() - t0
        self.runs += 1
        if not os.path.exists(raw):
            raise MeasError(f"{name}: no raw file written")
        d = spice.read_raw(raw)
        os.remove(raw)
        spice.check_reached(d["time"], tstop, name)
        return d

    def free(self, gref=1.0, mem=0.0):
        d = self._run("model_free", MODEL_FREE_NS * 1e-9, gref, mem, "0", "0", False)
        t, h = d["time"], self.vdd / 2
        if np.max(d["v(selm)"][t > MODEL_T0]) > 0.1 * self.vdd:
            raise MeasError("model free run: sel rose with inj_en low")
        return free_figures(rising(t, d["v(out)"], h), rising(t, d["v(fb)"], h),
                            falling(t, d["v(out)"], h), falling(t, d["v(y)"], h), MODEL_T0)

    def kick(self, gref, mem, fr):
        per = fr["period"]
        sched = schedule(fr["fb0"], fr["out_fall0"], per, MODEL_FIRST, K_CYCLE, N_PRE_MODEL,
                         N_POST, KICK, lead=self.lead)
        tstop = sched[-1]["r"] + 0.6 * per
        d = self._run("model_kick", tstop, gref, mem,
                      model_ref_expr(sched, edge_time_constant()), pwl(last_points(sched)), True)
        t, h = d["time"], self.vdd / 2
        t_ref = rising(t, d["v(ref)"], h)
        if t_ref.size != len(sched):
            raise MeasError(f"model kick run: {t_ref.size} reference edges, not {len(sched)}")
        sel = d["v(sel)"]           # the model mux's select (model_deck.analog_part)
        inj = injections(t_ref, t_ref, falling(t, d["v(y)"], h), rising(t, d["v(out)"], h),
                         rising(t, d["v(fb)"], h), lambda x: float(np.interp(x, t, sel)), per,
                         K_CYCLE, self.vdd, what="model kick run")
        return kick_figures(inj, fr["t_fb_y"], n_pre=N_PRE_MODEL, what="model kick run")


def _solve(f, x0, y0, x1, target, aim, max_runs, log=None):
    """Newton steps with a Broyden update on f(x) = (d, m) against target, from x0 (already run:
    its figures y0) and x1 (the first guess): the Jacobian starts as the finite difference along
    each axis between the two (a diagonal), and each run updates it. Stops at the first run
    within `aim` of the target in both; returns (x, figures, runs) of the best run (least
    |error| / aim). max_runs: runs of f at most, x0's counted."""
    x0, x1 = np.asarray(x0, float), np.asarray(x1, float)
    tgt, aim = np.asarray(target, float), np.asarray(aim, float)
    hist = [(x0.copy(), np.asarray(y0, float))]

    def ev(x):
        y = np.asarray(f(x), float)
        hist.append((x.copy(), y))
        if log:
            log(f"model_ring: model run {len(hist)} at gref {x[0]:.5f}, mem {x[1]:+.5f}: d_mux "
                f"{y[0] * 1e12:+.3f} ps, m {y[1]:+.4f}")
        return y - tgt

    def best():
        k = int(np.argmin([np.max(np.abs(h[1] - tgt) / aim) for h in hist]))
        return hist[k][0], hist[k][1], len(hist)

    r0 = hist[0][1] - tgt
    if log:
        log(f"model_ring: model run 1 at gref {x0[0]:.5f}, mem {x0[1]:+.5f}: d_mux "
            f"{y0[0] * 1e12:+.3f} ps, m {y0[1]:+.4f}")
    if np.all(np.abs(r0) <= aim) or max_runs < 2:
        return best()
    r1 = ev(x1)
    dx = x1 - x0
    jac = np.diag([(r1[i] - r0[i]) / dx[i] if dx[i] != 0 else 1.0 for i in range(2)])
    x, r = x1, r1
    while len(hist) < max_runs and not np.all(np.abs(r) <= aim):
        try:
            step = -np.linalg.solve(jac, r)
        except np.linalg.LinAlgError:
            break
        xn = x + step
        rn = ev(xn)
        dy = rn - r
        jac = jac + np.outer(dy - jac @ step, step) / float(step @ step)
        x, r = xn, rn
    return best()


def model_params(figs, osc_params, sel_params, work, vdd, log=print):
    """osc.va's gref and mem that give the model ring, alone with selgate.va and driven as the
    transistor ring was, the transistor's d_mux and m (figs from measure) within D_TOL and M_TOL.
    osc_params: the ring fit (model_meas.osc_fit, or band_osc for one band); sel_params: the
    select gate's timing (benches/lib/model_sel.py, model_params), whose sel the model mux
    takes, as in the loop model (model_deck.analog_part says why not selm). Returns
    {"gref": .., "mem": ..}."""
    for k in FIG_KEYS:
        if k not in figs:
            raise MeasError(f"model_ring: the transistor figures lack {k}")
    os.makedirs(work, exist_ok=True)
    osdi = model_deck.compile_va(work)
    ring = ModelRing(work, osdi, osc_params, sel_params, vdd, figs["band"], figs["vctrl"],
                     figs["wait"], log=log)
    fr0 = ring.free()
    per_fit = model_meas.osc_period(osc_params, figs["band"], figs["vctrl"])
    log(f"model_ring: model free ring: T = {fr0['period'] * 1e12:.3f} ps (the fit's "
        f"{per_fit * 1e12:.3f} ps, the transistor's {figs['period'] * 1e12:.3f} ps), fb -> y "
        f"{fr0['t_fb_y'] * 1e12:.3f} ps")

    def f(x):
        k = ring.kick(x[0], x[1], fr0)
        return k["d_mux"], k["m"]

    # first guess from the neutral run: the first stage's delay scales as 1 / gref (its current),
    # and mem adds to the memory one for one (the block's own is near 0)
    k0 = ring.kick(1.0, 0.0, fr0)
    want_ry = k0["t_ref_y"] + (figs["d_mux"] - k0["d_mux"])
    if not want_ry > 0.1 * k0["t_ref_y"]:
        raise MeasError(f"model_ring: the model's ref -> y would have to be {want_ry * 1e12:.2f} ps")
    x1 = (k0["t_ref_y"] / want_ry, figs["m"] - k0["m"])
    x, y, runs = _solve(f, (1.0, 0.0), (k0["d_mux"], k0["m"]), x1, (figs["d_mux"], figs["m"]),
                        (D_AIM, M_AIM), MAX_MODEL_RUNS, log=log)
    err_d, err_m = y[0] - figs["d_mux"], y[1] - figs["m"]
    log(f"model_ring: d_mux transistor {figs['d_mux'] * 1e12:+.3f} ps, model {y[0] * 1e12:+.3f} ps "
        f"(error {err_d * 1e12:+.3f} ps); m transistor {figs['m']:+.4f}, model {y[1]:+.4f} (error "
        f"{err_m:+.4f}); gref {x[0]:.5f}, mem {x[1]:+.5f}; {runs} model kick runs")
    if abs(err_d) > D_TOL or abs(err_m) > M_TOL:
        raise MeasError(f"model_ring: the model misses: d_mux error {err_d * 1e12:+.3f} ps (tol "
                        f"{D_TOL * 1e12:.1f}), m error {err_m:+.4f} (tol {M_TOL})")
    fr1 = ring.free(x[0], x[1])
    rel = fr1["period"] / fr0["period"] - 1
    log(f"model_ring: model free period with gref, mem {fr1['period'] * 1e12:.4f} ps against "
        f"{fr0['period'] * 1e12:.4f} ps neutral ({rel:+.2e}); {ring.runs} model runs, "
        f"{ring.seconds:.1f} s")
    if abs(rel) > FREE_TOL:
        raise MeasError(f"model_ring: gref, mem move the free period by {rel:+.2e}")
    return {"gref": float(x[0]), "mem": float(x[1])}
