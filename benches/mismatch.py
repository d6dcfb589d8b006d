"""mismatch bench: static phase error of rotrak under device mismatch, 20 fixed seeds, N = 24, tt.

Run by signoff as the command bench `mismatch` (signoff sim signoff/rotrak.toml mismatch --corner
tt --at ndiv=24), from the project's root, with $SIGNOFF_HEADER (models, .temp, .param vdd rscale
cscale cwire ndiv) and $SIGNOFF_NETLIST (the leaf cells) set. The figure is defined at N = 24 only
(specification, row static_phase_mismatch): the bench uses N = 24 and stops with an error when
SIGNOFF_NDIV is set to anything else (the row has no `at`, so signoff sets no SIGNOFF_NDIV for it).

Mismatch: every transistor of the blocks below gets BSIM-CMG's instance parameter delvtrand drawn
from a normal distribution of sigma 20 mV / sqrt(nfin) (specification, mismatch; the kit has no
statistical models), from numpy's default_rng(seed) for seed = 1..20, by rewriting each device
line in a copy of the netlist (benches/lib/mismatch.py). The blocks that appear more than once in
the deck (starved_inv, cap_bank: three instances each) are copied under new names, so that each
instance has its own draws. Seed 0 is the nominal deck (no shift).

What it runs: not the whole loop but the blocks that set the static phase error, with ideal
reference edges and ring-like `fb` edges, in one transient a seed ("ring slice"):
  - fb is made as the ring makes it: the ring's second stage (starved_inv, its cap bank at band 8,
    the 0.8 fF trim capacitor) driven by an ideal 15 ps `out`-like edge, loaded by what loads fb in
    the core (the mux's ring input, the PFD, lock_sense, the wire load);
  - the injection mux and the ring's first stage (starved_inv to `out`, its bank, trim capacitor),
    `out` loaded as in the core: a second starved stage with its bank (the ring's fb stage, as a
    load), the divider (held in reset, N = 24), the select gate (inj_en = 0; a load on y, ref and
    out), the output buffer into 20 fF;
  - the PFD, the charge pump (pump code 17, the real bias block on vbn) and lock_sense (its load
    on up and dn), with the pump's output an ideal source at 0.40 V;
  - sel is an ideal pulse, high from 35 ps before to 70 ps after the reference edge (the select
    gate's timing in lock at N = 24: it rises on y two stage delays before the natural edge and
    falls 16 ps after ref and out are high); the select gate's own mismatch therefore only enters
    as a load. The filter is left out: its leakage into the integrating node (under 0.1 nA) is
    under 0.05 ps of pump charge per cycle.
  - vctrl: an ideal 0.40 V, band 8: the filter's forced mid, where the loop bench's band search
    chose band 8 at tt for N = 24 (+0.04 % at mid, loop bench, CI run of 2026-12-19); pump code 17,
    the code that the loop bench chose there. These are inputs of this bench, not measured by it.
Cycles (reference edge times T_k, one reference period apart as in the loop): 1.0 and 5.0 ns
injected (sel from the select gate, ref and fb both rise, fb about dt_A and dt_B after ref), 9.0 ns
natural (last = 0, sel low, only fb rises). Before each, outd gives two ring periods of `out`
(high for the ring's out-high time, measured in each run, low for the rest of a 6 GHz period), so
that y's rising edge that sets sel, and the stages' states, come as in the ring.
Time step: 2 ps over the start-up and inside windows around the edges (a pacer source's
breakpoints), 10 ps between them (nothing switches there), chgtol = 1e-17 (tool notes, "Step
trap").

Per seed:
  (a) PFD + pump: the charge into the pump's output in each injected cycle (a whole reference
      period, T - 0.1 ns to T + 3.9 ns) against the measured fb-minus-ref time of the mid-supply
      crossings; z = the time of zero charge, by the line through the two cycles, when it lies
      between them; else the seed is run again around the estimate (solve_seed). The loop's integrating filter drives the
      net charge per cycle to zero, so in lock t_fb - t_ref = z.
  (b) the mux: d_ref = out's rising crossing minus ref's in the injected cycles (the reference path
      to out, taken at dt = z by the line through the two cycles), d_ring = out's rising crossing
      minus fb's in the natural cycle (the ring path to out).
  The static phase error of the seed: from the specification's
      e_k = (mean of the N-1 periods without the injected edge) - (the injected period),
  with the natural out edge at t_fb + d_ring and the injected one at t_ref + d_ref, the injected
  period is shorter than a natural one by (t_fb + d_ring) - (t_ref + d_ref), so
      e = z + d_ring - d_ref.
  This takes the N-1 other periods as equal (the first period after an injection is taken to be a
  natural one).
Prints per seed `mismatch.seed <s> z_ps .. d_ref_ps .. d_ring_ps .. e_ps ..`, the nominal
(seed 0) parts, and the figures static_phase_ps (= |mean| + 3 sigma of e over seeds 1..20),
mean_ps, sigma_ps, nominal_ps (e of seed 0; the closed loop's static phase at tt, N = 24 was
1.37 ps in the CI run of 2026-12-19, |mean e_k|), sim_minutes. Exits non-zero when ngspice fails,
stops short, or a crossing or charge is missing.

Measured (`signoff sim signoff/rotrak.toml mismatch --corner tt --at ndiv=24 --out build/mm`,
2026-12-19, machine loaded by other work): static_phase_ps = 30.2 (mean -3.59 ps, sigma 8.87 ps),
nominal -1.58 ps, 21.3 minutes of simulation (about 1.9 slice runs a seed).
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))
from lib import bitdrive  # noqa: E402
from lib import spice  # noqa: E402
from lib import lockmeas  # noqa: E402
from lib import mismatch as mm  # noqa: E402

NDIV = 24
SEEDS = list(range(1, 21))
BAND = 8                  # band code (see docstring)
CODE = 17                 # pump code (see docstring)
VCTRL = 0.40              # V, control voltage of the ring stages
VPUMP = 0.40              # V, the pump's output (ideal source)
TREF = 4e-9               # reference period: one comparison every TREF, as in the loop
T_EDGES = [1.0e-9, 5.0e-9, 9.0e-9]   # reference edge times of the three cycles
INJECTED = [True, True, False]
TSTOP = 9.6e-9
TMAX = 10e-12             # max step between the paced windows (nothing switches there; 20 ps
                          # aborted a seed's start-up with "timestep too small")
T_START = 0.6e-9          # the start-up from the initial conditions is paced as well
PACE_STEP = 2e-12         # step inside the paced windows (PWL breakpoints of an isolated source)
PACE_WIN = [(-0.32e-9, 0.22e-9)]   # around each edge T: the ring's two
                          # periods, the comparison, sel's release
DS2 = 38e-12              # delay from the outd edge to fb's crossing, about (only places fb)
PERIOD = 1 / 6.0e9        # the ring's period at N = 24
HALF = 39e-12             # out's high time in the ring: outd is high this long before it falls
                          # (out rises, fb falls, y rises, out falls: three fast edges; the bench
                          # measures the sum in each run and fails beyond 10 ps from this; a
                          # seed's own mismatch moves it by up to about 5 ps, which moves sel's
                          # rise against the edges by as much)
TR = 10e-12               # reference edge
TR_OUTD = 15e-12          # out-like edge into the fb stage
Q_WIN = (-0.1e-9, TREF - 0.1e-9)  # charge window: one whole reference period (the loop's
                          # filter integrates the pump's current over all of it: the tails after
                          # the pulses and the leakage count)
CELLS = ["inj_mux", "starved_inv", "cap_bank", "divider", "sel_gate", "pfd", "cpump", "bias",
         "outbuf", "lock_sense"]
COPIES = {"starved_inv": 3, "cap_bank": 3}


def pace_points():
    """Corners of the pacer's PWL: 0 and 1 V alternating every PACE_STEP inside the windows."""
    pts, k = [(0, 0)], 0
    for j in range(1, int(round(T_START / PACE_STEP)) + 1):
        pts.append((j * PACE_STEP, j % 2))
    k = len(pts)
    for T in T_EDGES:
        for a, b in PACE_WIN:
            n = int(round((b - a) / PACE_STEP))
            for j in range(n + 1):
                tt = T + a + j * PACE_STEP
                if tt > pts[-1][0]:
                    pts.append((tt, k % 2))
                    k += 1
    return pts


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def op_deck(header, netlist, rdrv):
    """Operating point of the bias and the idle pump (switches off, output at VPUMP, code CODE):
    its node voltages start the slice's transient (the slice itself has no operating point that
    ngspice finds: the cap banks' switched nodes float at DC)."""
    L = ["* operating point of bias and pump (generated by benches/mismatch.py); do not edit",
         f".include {header}",
         f".include {netlist}",
         "Vdd vdd 0 {vdd}",
         "Xbias vdd 0 vdd vbn vbp bias",
         bitdrive.bus(CODE, 6, "c", rdrv, "{vdd}"),
         "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
         "Xcp vdd 0 vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 iin cpump",
         f"Vout iin 0 {VPUMP}",
         "Cw_vbn vbn 0 {cwire}", "Cw_vbp vbp 0 {cwire}",
         ".nodeset v(xbias.ng)=0.31 v(xbias.pg)=0.35",
         ".control", "set num_threads=1", "set filetype=binary", "op", "write op.raw", ".endc",
         ".end", ""]
    return "\n".join(L)


def ic_lines(op):
    """.ic lines from an operating point (dict name -> 1-point array) for the bias's and the pump's
    nodes (vbn, vbp and every xbias.* and xcp.* node)."""
    out = []
    for name, v in sorted(op.items()):
        n = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in n or n == "time":
            continue
        if n in ("vbn", "vbp") or n.startswith("xbias.") or n.startswith("xcp."):
            out.append(f".ic v({n})={float(v[0]):.6g}")
    if not any(ln.startswith(".ic v(vbn)") for ln in out):
        raise spice.SimError("the operating point holds no vbn")
    return out


def deck(header, netlist, dts, title, ics, vdd_v, rdrv):
    """Deck text for one seed; dts = fb-minus-ref targets (s) of the two measured injected cycles;
    ics = .ic lines for the bias and pump nodes."""
    ref, last, outd = [(0, 0)], [(0, 0)], [(0, 0)]
    dt_cyc = [dts[0], dts[1], 0.0]
    for T, inj, dt in zip(T_EDGES, INJECTED, dt_cyc):
        if inj:
            ref += [(T - TR / 2, 0), (T + TR / 2, "{vdd}"), (T + 1e-9 - TR / 2, "{vdd}"),
                    (T + 1e-9 + TR / 2, 0)]
        tf = T + dt - DS2            # outd falling edge: fb rises about DS2 later
        t_up = tf - HALF                 # outd's rise before this cycle's falling edge
        t_up0 = t_up - PERIOD            # and the one a ring period earlier
        if inj:
            # `last` rises after the out falling edge of cycle N-2 and falls after that of cycle
            # N-1 (the divider's timing), so it covers the y rising edge of cycle N-1 only
            last += [(t_up0 + 60e-12 - TR / 2, 0), (t_up0 + 60e-12 + TR / 2, "{vdd}"),
                     (t_up + 60e-12 - TR / 2, "{vdd}"), (t_up + 60e-12 + TR / 2, 0)]
        # two ring periods of out before the cycle's falling edge: high HALF, low PERIOD - HALF
        for tu in (t_up0, t_up):
            outd += [(tu - TR_OUTD / 2, 0), (tu + TR_OUTD / 2, "{vdd}"),
                     (tu + HALF - TR_OUTD / 2, "{vdd}"), (tu + HALF + TR_OUTD / 2, 0)]
    # outd (out as Xs2 sees it) starts low (fb high) and is high for HALF in each ring period
    codes = [(CODE >> i) & 1 for i in range(6)]
    bands = [(BAND >> i) & 1 for i in range(5)]
    L = [f"* {title}",
         "* generated by benches/mismatch.py (one seed of the mismatch bench); do not edit",
         f".include {header}",
         f".include {netlist}",
         "Vdd vdd 0 {vdd}",
         "Xbias vdd 0 vdd vbn vbp bias",
         bitdrive.bus(CODE, 6, "c", rdrv, "{vdd}"),
         bitdrive.bus(BAND, 5, "b", rdrv, "{vdd}"),
         f"Vvc vctrl 0 {VCTRL}",
         f"Vref ref 0 {pwl(ref)}",
         f"Vlast last 0 {pwl(last)}",
         f"Voutd outd 0 {pwl(outd)}",
         "* fb as the ring makes it: its second stage, bank and trim capacitor (ring.sp)",
         "Xs2 vdd 0 vctrl outd fb starved_inv_m1",
         "Xb2 vdd 0 fb b0 b1 b2 b3 b4 cap_bank_m1",
         "Cf_fb fb 0 {0.8f*cscale}",
         "* mux and first stage to out (ring.sp)",
         "Xmux vdd 0 fb ref sel y inj_mux",
         "Xs1 vdd 0 vctrl y out starved_inv_m2",
         "Xb1 vdd 0 out b0 b1 b2 b3 b4 cap_bank_m2",
         "Cf_out out 0 {0.8f*cscale}",
         "Cw_y y 0 {cwire}",
         "* the loads on out in the core: the ring's fb stage, divider, select gate, buffer",
         "Xs2l vdd 0 vctrl out fbl starved_inv_m3",
         "Xb2l vdd 0 fbl b0 b1 b2 b3 b4 cap_bank_m3",
         "Cf_fbl fbl 0 {0.8f*cscale}",
         "Cw_fbl fbl 0 {cwire}",
         bitdrive.source("nsel", "{vdd}", rdrv),
         bitdrive.source("rstb", "0", rdrv),
         bitdrive.source("inj_en", "{vdd}", rdrv),
         "Xdiv vdd 0 out nsel rstb div lastd divider",
         "Cdiv div 0 1f",
         "Cw_lastd lastd 0 {cwire}",
         "* the select gate: sel set on y's rising edge while last = 1, released on ref and out",
         "Xsg vdd 0 last y ref inj_en sel out sel_gate",
         "Xbuf vdd 0 out clk_out outbuf",
         "Cload clk_out 0 20f",
         "* PFD, pump (output an ideal source), lock-sense",
         "Xpfd vdd 0 ref fb sel up upb dn dnb pfd",
         "Xcp vdd 0 vbn vbp up upb dn dnb c0 c1 c2 c3 c4 c5 iin cpump",
         f"Vout iin 0 {VPUMP}",
         "Xls vdd 0 ref fb sel up dn ld_up ld_dn lock_sense",
         "* wire loads of the core's local nets (rotrak_core.sp)",
         ] + [f"Cw_{n} {n} 0 {{cwire}}" for n in
              ("vbn", "vbp", "sel", "out", "fb", "last", "up", "upb", "dn", "dnb", "ld_up",
               "ld_dn")] + [
         ] + list(ics) + [
         "* with uic the capacitors start from the .ic node voltages (unlisted nodes at 0 V), so",
         "* the nodes that sources hold high at t = 0 are listed too",
         ] + [f".ic v({n})={vdd_v:.6g}" for n in
              ["vdd", "nsel", "inj_en"] + [f"c{i}" for i, b in enumerate(codes) if b]
              + [f"b{i}" for i, b in enumerate(bands) if b]] + [
         f".ic v(vctrl)={VCTRL} v(iin)={VPUMP}",
         "* step pacer: an isolated PWL source whose corners are breakpoints, every PACE_STEP",
         "* inside the windows around the edges; elsewhere the max step is TMAX",
         f"Vpace pace 0 {pwl(pace_points())}",
         "Rpace pace pacen 1",
         "Cpace pacen 0 1p",
         ".option method=trap chgtol=1e-17",
         ".control",
         "set num_threads=1",
         "set filetype=binary",
         "save v(ref) v(fb) v(out) i(vout) v(vbn) v(sel) v(outd) v(clk_out)",
         f"tran 0.5p {TSTOP:.4e} 0 {TMAX:.4e} uic",
         "write out.raw",
         ".endc",
         ".end", ""]
    return "\n".join(L)


ONLY = None               # design work only (--only): the blocks whose devices get their shifts


def run_seed(seed, base_netlist, header, work, dts, log):
    folder = os.path.join(work, f"seed{seed:02d}")
    os.makedirs(folder, exist_ok=True)
    only = None
    if ONLY is not None:
        only = {f"{c}_m{i}" for c in ONLY if c in COPIES for i in range(1, COPIES[c] + 1)}
        only |= {c for c in ONLY if c not in COPIES}
    text, draws = mm.mismatch_netlist(base_netlist, seed, copies=COPIES, only=only)
    if seed > 0 and not draws:
        raise spice.SimError("no device got a mismatch shift")
    net = os.path.join(folder, "netlist_mm.sp")
    with open(net, "w") as f:
        f.write(f"* generated by benches/mismatch.py: the bench's netlist with delvtrand, seed {seed}"
                f" (sigma 20 mV / sqrt(nfin), numpy default_rng({seed})); {len(draws)} devices\n")
        f.write(text)
    opp = os.path.join(folder, "op.sp")
    with open(opp, "w") as f:
        f.write(op_deck(header, net, bitdrive.resistance(work, header, log)))
    spice.run(opp)
    ics = ic_lines(spice.read_raw(os.path.join(folder, "op.raw")))
    path = os.path.join(folder, "slice.sp")
    slice_text = deck(header, net, dts, f"mismatch ring slice, seed {seed}", ics,
                float(os.environ["SIGNOFF_VDD"]), bitdrive.resistance(work, header, log))
    tran = f"tran 0.5p {TSTOP:.4e} 0 {TMAX:.4e} uic"

    def write(step):
        with open(path, "w") as f:
            f.write(slice_text.replace(tran, f"tran 0.5p {TSTOP:.4e} 0 {step:.4e} uic"))
        return path

    # the kit's step trap: once more at half the step (spice.run_trap_retry)
    spice.run_trap_retry(write, TMAX, TMAX / 2, log=log)
    data = spice.read_raw(os.path.join(folder, "out.raw"))
    t = data["time"]
    spice.check_reached(t, TSTOP, f"seed {seed}")
    return measure(t, data, seed)


def crossing_near(tc, T, lo, hi, what, seed):
    sel = tc[(tc > T + lo) & (tc < T + hi)]
    if sel.size != 1:
        raise spice.SimError(f"seed {seed}: {sel.size} {what} crossings near {T * 1e9:.2f} ns")
    return float(sel[0])


def measure(t, data, seed):
    vdd = float(os.environ["SIGNOFF_VDD"])
    tr = lockmeas.rising_crossings(t, data["v(ref)"], vdd / 2)
    tf = lockmeas.rising_crossings(t, data["v(fb)"], vdd / 2)
    to = lockmeas.rising_crossings(t, data["v(out)"], vdd / 2)
    tc = lockmeas.rising_crossings(t, data["v(clk_out)"], vdd / 2)
    i = data["i(vout)"]
    tu = lockmeas.rising_crossings(t, data["v(outd)"], vdd / 2)
    tof = lockmeas.rising_crossings(t, -data["v(out)"], -vdd / 2)
    rows, highs = [], []
    for T, inj in zip(T_EDGES, INJECTED):
        # out's high time as the ring would have it: outd rise -> fb fall -> y rise -> out fall
        t_up = crossing_near(tu, T, -200e-12, -20e-12, "outd", seed)
        highs.append(crossing_near(tof, t_up, 0, 150e-12, "out falling", seed) - t_up)
        t_fb = crossing_near(tf, T, -80e-12, 80e-12, "fb", seed)
        t_out = crossing_near(to, T, -60e-12, 200e-12, "out", seed)
        t_clk = crossing_near(tc, t_out, 0, 150e-12, "clk_out", seed)
        if inj:
            t_ref = crossing_near(tr, T, -20e-12, 20e-12, "ref", seed)
            w = (t >= T + Q_WIN[0]) & (t <= T + Q_WIN[1])
            if np.count_nonzero(w) < 10:
                raise spice.SimError(f"seed {seed}: too few points in the charge window")
            q = float(np.trapezoid(i[w], t[w])) if hasattr(np, "trapezoid") else float(np.trapz(i[w], t[w]))
            ts = crossing_near(lockmeas.rising_crossings(t, data["v(sel)"], vdd / 2), T,
                               -300e-12, 60e-12, "sel rising", seed)
            tsf = crossing_near(lockmeas.rising_crossings(t, -data["v(sel)"], -vdd / 2), T,
                                -60e-12, 300e-12, "sel falling", seed)
            rows.append({"dt": t_fb - t_ref, "q": q, "d_ref": t_out - t_ref, "c_ref": t_clk - t_ref,
                         "sel_on": t_ref - ts, "sel_off": tsf - t_ref})
        else:
            rows.append({"d_ring": t_out - t_fb, "c_ring": t_clk - t_fb})
    a, b, c = rows
    high = float(np.mean(highs))
    if abs(high - HALF) > 10e-12:
        raise spice.SimError(f"seed {seed}: out's high time {high * 1e12:.1f} ps, more than 10 ps "
                             f"from the {HALF * 1e12:.0f} ps that the deck assumes")
    # the bias must have settled before the first measured cycle (it starts from its own
    # operating point; the pump's load changes it a little)
    vb = data["v(vbn)"]
    v0 = float(np.interp(T_EDGES[0] - 0.2e-9, t, vb))
    v1 = float(np.interp(t[-1], t, vb))
    if abs(v1 - v0) > 1e-2 * abs(v1):
        raise spice.SimError(f"seed {seed}: vbn moved from {v0:.5f} to {v1:.5f} V during the run")
    z = mm.zero_crossing(a["dt"], a["q"], b["dt"], b["q"])
    d_ref = mm.interp(a["dt"], a["d_ref"], b["dt"], b["d_ref"], z)
    d_ring = c["d_ring"]
    c_ref = mm.interp(a["dt"], a["c_ref"], b["dt"], b["c_ref"], z)
    c_ring = c["c_ring"]
    return {"z": z, "d_ref": d_ref, "d_ring": d_ring, "e": z + d_ring - d_ref,
            "c_ref": c_ref, "c_ring": c_ring, "e_clk": z + c_ring - c_ref,
            "dts": (a["dt"], b["dt"]), "qs": (a["q"], b["q"]),
            "high": high, "sel_on": 0.5 * (a["sel_on"] + b["sel_on"]), "sel_off": 0.5 * (a["sel_off"] + b["sel_off"])}


def solve_seed(seed, base, header, work, center, log, half=12e-12, tries=5):
    """Run the slice with fb about center -+ half after ref (center: the target as DS2 places it).
    The zero of the charge is taken by the line through the two cycles when it lies between
    their measured fb-minus-ref times (or within 1.5 ps of their middle); otherwise the slice is
    run again around the estimate, with the targets 4 ps either side (at most tries runs).
    Returns the last run's result and the target that would put the zero in the middle."""
    for k in range(tries):
        r = run_seed(seed, base, header, work, (center - half, center + half), log)
        lo, hi = sorted(r["dts"])
        mid = 0.5 * (lo + hi)
        target = r["z"] + (center - mid)
        if lo <= r["z"] <= hi or abs(r["z"] - mid) <= 1.5e-12:
            return r, target
        log(f"seed {seed}: zero at {r['z'] * 1e12:.2f} ps, outside the measured times "
            f"({lo * 1e12:.2f} and {hi * 1e12:.2f} ps): run again around it")
        center, half = target, 4e-12
    raise spice.SimError(f"seed {seed}: the zero of the charge did not settle in {tries} runs")


def main():
    global ONLY, SEEDS
    # design work only (sign-off runs it with no options): --only CELL,CELL shifts only those
    # blocks' devices (same draws as the full run), --seeds S,S runs those seeds
    args = sys.argv[1:]
    while args:
        opt = args.pop(0)
        if opt == "--only" and args:
            ONLY = args.pop(0).split(",")
        elif opt == "--seeds" and args:
            SEEDS = [int(x) for x in args.pop(0).split(",")]
        else:
            raise spice.SimError(f"unknown option {opt}")
    spice.env_corner()
    nd = os.environ.get("SIGNOFF_NDIV")
    if nd and int(round(float(nd))) != NDIV:
        raise spice.SimError(f"the figure is defined at N = {NDIV}; SIGNOFF_NDIV is {nd}")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    spice.check_cells(netlist, CELLS)
    work = os.environ["SIGNOFF_DIR"]
    base = open(netlist).read()
    logf = open(os.path.join(work, "mismatch_bench.txt"), "w")

    def log(msg):
        print(msg)
        logf.write(msg + "\n")
        logf.flush()

    log(f"mismatch bench, corner {os.environ['SIGNOFF_CORNER']}, N {NDIV}, band {BAND}, "
        f"code {CODE}, vctrl {VCTRL} V, seeds {SEEDS[0]}..{SEEDS[-1]}"
        + ("" if ONLY is None else f" (design run: shifts only in {','.join(ONLY)})"))
    t0 = time.time()
    # nominal: first with a guess for the two fb-minus-ref times, then the seeds around its zero
    nom, center = solve_seed(0, base, header, work, -16e-12, log)
    log(f"mismatch.nominal z_ps {nom['z'] * 1e12:.3f} d_ref_ps {nom['d_ref'] * 1e12:.3f} "
        f"d_ring_ps {nom['d_ring'] * 1e12:.3f} e_ps {nom['e'] * 1e12:.3f} (dt_ps "
        f"{nom['dts'][0] * 1e12:.2f} / {nom['dts'][1] * 1e12:.2f}, q_fc "
        f"{nom['qs'][0] * 1e15:.4f} / {nom['qs'][1] * 1e15:.4f}); sel rises "
        f"{nom['sel_on'] * 1e12:.1f} ps before ref and falls {nom['sel_off'] * 1e12:.1f} ps after")
    es = []
    for s in SEEDS:
        r, _ = solve_seed(s, base, header, work, center, log)
        es.append(r["e"])
        log(f"mismatch.seed {s} z_ps {r['z'] * 1e12:.3f} d_ref_ps {r['d_ref'] * 1e12:.3f} "
            f"d_ring_ps {r['d_ring'] * 1e12:.3f} e_ps {r['e'] * 1e12:.3f} e_clk_out_ps "
            f"{r['e_clk'] * 1e12:.3f} out_high_ps {r['high'] * 1e12:.1f} sel_on_ps "
            f"{r['sel_on'] * 1e12:.1f}")
    wall = time.time() - t0
    fig, mean, sigma = mm.figure(es)
    print(f"static_phase_ps = {fig * 1e12:.4g}")
    print(f"mean_ps = {mean * 1e12:.4g}")
    print(f"sigma_ps = {sigma * 1e12:.4g}")
    print(f"nominal_ps = {nom['e'] * 1e12:.4g}")
    print(f"sim_minutes = {wall / 60:.2f}")
    print(f"trap_retries = {spice.trap_retries()}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, mm.MismatchError, lockmeas.LockMeasError) as e:
        print(f"mismatch bench failed: {e}", file=sys.stderr)
        sys.exit(1)
