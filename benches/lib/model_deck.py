"""Decks of the rotrak behavioural loop model (specification, section "Model").

The model is one ngspice deck: the Verilog-A blocks of model/ (osc.va the injected ring, lpf.va the
filter, cpump.va the pump, pfd.va the gated PFD with the lock-sense flags, selgate.va the select
gate; with the logic also calq.va, the RC replica's comparator), compiled by OpenVAF into the run
folder, and the digital part through d_cosim (a vlnggen
build, also in the run folder): either the divider alone (model/rotrak_div.v, runs from preset
codes) or the divider with the real logic and a bus master (model/rotrak_cosim.v around
rtl/rotrak_ctrl.sv). Everything analog is continuous-time, so the edges' timing is the
integrator's, not an event queue's.

The reference is a breakpoint-free square wave, vdd/2 (1 + tanh(A sin(2 pi f (t - t0 - d(t))))),
edges about 13 ps (10-90 %); d(t) is the phase step, a smooth 20 ps ramp placed in the middle of a
low half-period, so that every reference edge after it is delayed by the whole step at once.
Parameters of the blocks come from benches/lib/model_meas.py (the transistor blocks at the
corner); this file only writes decks and compiles.
"""
from __future__ import annotations

import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
MODEL = os.path.join(ROOT, "model")
VA = ("osc", "lpf", "cpump", "pfd", "selgate", "calq")
KAPPA = {80: 3.05591,    # osc.va: I0 = kappa Cn vdd / T gives a free-running period T. With a step
         40: 3.06895,    # bound of T / n the integration error is the same share of every period,
         20: 3.11891,    # so kappa takes it out: 3.05368 times the free-running period's ratio to
         14: 3.21146}    # T at that bound (free runs of osc.va alone, trap, band 0, T = 80 to
                         # 700 ps: docs/failures/model-design-runs.md)
NFINE_LOGIC = 40         # the pace while injected in the runs with the logic (T / 40: half the
                         # time points of T / 80 there; the preset runs of the closed-loop bench
                         # keep T / 80); the free runs keep T / 20 (NFREE), where the logic's
                         # counts set the codes
NFREE = 20
REF_A = 50.0             # reference sharpness: 10-90 % edge 2 x 1.47 / (2 pi A) of a period (37 ps)


class ModelError(RuntimeError):
    """A model build or run that failed."""


def compile_va(run_dir):
    """OpenVAF every Verilog-A block of model/ into run_dir; return {name: osdi path}."""
    out = {}
    for name in VA:
        src = os.path.join(MODEL, name + ".va")
        dst = os.path.join(run_dir, name + ".osdi")
        p = subprocess.run(["openvaf", src, "-o", dst], capture_output=True, text=True)
        if p.returncode != 0 or not os.path.exists(dst):
            raise ModelError(f"openvaf {src} failed: {p.stdout[-400:]} {p.stderr[-400:]}")
        out[name] = dst
    return out


def compile_verilog(run_dir, top_file, sources=()):
    """Build a d_cosim shared object with vlnggen in run_dir from model/top_file (which must end
    in .v) and extra sources (paths); return the .so path."""
    work = os.path.join(run_dir, "vl_" + os.path.splitext(top_file)[0])
    os.makedirs(work, exist_ok=True)
    shutil.copy(os.path.join(MODEL, top_file), work)
    args = [os.path.basename(top_file)]
    for s in sources:
        shutil.copy(s, work)
        args.append(os.path.basename(s))
    log = os.path.join(work, "vlnggen.log")
    with open(log, "w") as f:
        p = subprocess.run(["ngspice", "vlnggen", "--", "-Wno-fatal", "--top-module",
                            os.path.splitext(top_file)[0]] + args,
                           cwd=work, stdout=f, stderr=subprocess.STDOUT, timeout=600)
    so = os.path.join(work, os.path.splitext(top_file)[0] + ".so")
    if p.returncode != 0 or not os.path.exists(so):
        raise ModelError(f"vlnggen {top_file} failed; see {log}")
    return so


def ref_source(f_ref, t0, vdd_expr="{vdd}", t_step=None, step=20e-12, node="ref"):
    """The reference: B source on node. t_step: time of the phase step (the middle of its ramp;
    must lie in the middle of a low half-period: t0 + (k + 0.75) / f_ref)."""
    if t_step is None:
        d = "0"
    else:
        d = f"{step:.6e}*0.5*(1+tanh((time-{t_step:.9e})/50e-12))"
    return (f"B{node} {node} 0 V = {vdd_expr}*0.5*(1+tanh({REF_A}*sin(2*pi*{f_ref:.9e}*"
            f"(time-{t0:.9e}-{d}))))")


def step_time(f_ref, t0, t_after):
    """The first time after t_after in the middle of a low half-period of the reference."""
    import math
    k = math.ceil((t_after - t0) * f_ref - 0.75)
    return t0 + (k + 0.75) / f_ref


OSC_FIX_SLOTS = 10         # osc.va's slots for bands measured on their own (e0..e9)


def osc_model_line(p, nfine=80, nfree=NFREE):
    """.model line of osc.va from p = {'v': [v1, v2, v3], 'base': [..3], 'bits': [[..3] x 5]};
    the step bound T / nfine while fine = 1 and T / nfree while fine = 0 (keys of KAPPA)."""
    v1, v2, v3 = p["v"]
    parts = [f"v1={v1:.6g} v2={v2:.6g} v3={v3:.6g}"]
    parts.append("t0a={:.6e} t0b={:.6e} t0c={:.6e}".format(*p["base"]))
    for i, d in enumerate(p["bits"]):
        parts.append(f"d{i}a={d[0]:.6e} d{i}b={d[1]:.6e} d{i}c={d[2]:.6e}")
    parts.append("ga={:.6e} gb={:.6e} gc={:.6e}".format(*p["g"]))
    fix = p.get("fix", [])
    if len(fix) > OSC_FIX_SLOTS:
        raise ModelError(f"{len(fix)} bands measured on their own, osc.va has {OSC_FIX_SLOTS} slots")
    for j, (band, k) in enumerate(fix):
        parts.append(f"e{j}=1 " + " ".join(f"q{j}{i}={(band >> i) & 1}" for i in range(5))
                     + f" k{j}a={k[0]:.8f} k{j}b={k[1]:.8f} k{j}c={k[2]:.8f}")
    for n in (nfine, nfree):
        if n not in KAPPA:
            raise ModelError(f"no kappa for a step bound of T / {n}")
    parts.append(f"nfine={nfine} kfine={KAPPA[nfine]} nfree={nfree} kfree={KAPPA[nfree]}")
    return ".model osc_m rotrak_osc " + " ".join(parts)


def cp_model_line(p):
    """.model line of cpump.va from p = {'up': [off, w0..w5], 'dn': [off, w0..w5]} (A)."""
    u, d = p["up"], p["dn"]
    parts = [f"iu_off={u[0]:.6e} id_off={d[0]:.6e}"]
    parts += [f"iu{i}={u[i + 1]:.6e} id{i}={d[i + 1]:.6e}" for i in range(6)]
    return ".model cp_m rotrak_cpump " + " ".join(parts)


LPF_KEYS = ("c0", "c1", "c2", "r1", "r2", "g0", "code0", "rstep", "vmid", "vlo", "vhi", "gfi",
            "gfmp")


def lpf_model_line(p):
    """.model line of lpf.va from p = {c0, c1, c2, r1, r2, g0, code0, rstep, vmid, vlo, vhi, gfi,
    gfmp} (every key required: a missing one, e.g. the trim's rstep or the forcing's
    conductances, raises ModelError)."""
    missing = [k for k in LPF_KEYS if k not in p]
    if missing:
        raise ModelError(f"the model filter's parameters lack {', '.join(missing)}")
    return (".model lpf_m rotrak_lpf "
            f"c0={p['c0']:.6e} c1={p['c1']:.6e} c2={p['c2']:.6e} rr1={p['r1']:.6e} "
            f"rr2={p['r2']:.6e} g0={p['g0']:.6e} code0={p['code0']} "
            f"rstep={p['rstep']:.6g} vmid={p['vmid']:.6f} vlo={p['vlo']:.6f} "
            f"vhi={p['vhi']:.6f} gfi={p['gfi']:.6e} gfmp={p['gfmp']:.6e}")


def timing_lines(params):
    """The .model lines of the blocks whose timing is measured at the corner: pfd.va (reset,
    skew, lock-sense delays: benches/lib/model_pfd.py), selgate.va (set and release delays:
    benches/lib/model_sel.py); the ring's (model_ring: the mux's path difference, the memory)
    go on osc.va's line (ring_line_part). Each block's parameters must be in params ("pfd",
    "sel", "ring"); there is no default timing: a missing block raises ModelError."""
    from . import model_pfd, model_sel
    for key in ("pfd", "sel", "ring"):
        if not params.get(key):
            raise ModelError(f"the model's {key} timing was not measured: no parameters")
    return [model_pfd.model_line(params["pfd"]), model_sel.model_line(params["sel"])]


def ring_line_part(ring):
    """osc.va's injection timing by mode from ring = {N: {"gref", "mem"}} (benches/lib/
    model_meas.py, timing_meas): N = 16's pair while nsel is low, N = 24's while it is high. A run
    that measured one N only (it runs at that N: nsel never changes) gives that pair to both."""
    from . import model_ring
    ring = {int(k): v for k, v in ring.items()}
    if not ring or set(ring) - {16, 24}:
        raise ModelError(f"the ring's injection timing by N must hold 16 or 24, not {sorted(ring)}")
    one = next(iter(ring.values()))
    return model_ring.osc_line_part(ring.get(16, one), ring.get(24, one))


def bits_sources(value, n, prefix, level="{vdd}"):
    return "\n".join(f"V{prefix}{i} {prefix}{i} 0 {level if (value >> i) & 1 else 0}"
                     for i in range(n))


def analog_part(params, osdi, nfine=80, nfree=NFREE):
    """The Verilog-A instances and models (nodes: vdd ref out fb y sel last vctrl iin up dn
    ld_up ld_dn ld_cmp b0..b4 c0..c5 r0..r4 fmid flo fhi inj_en); nfine: osc.va's pace while
    injected (T / nfine), nfree while it runs free (T / nfree)."""
    timing = timing_lines(params)           # first: a block without its timing fails here
    lines = [f"* compiled Verilog-A: {', '.join(sorted(osdi))}",
             "* the model mux takes sel, as the PFD does: its three equal stages put y's fall",
             "* 27 to 42 ps after ref, after selm's fall (the transistor mux's 10 ps edge comes",
             "* before it), so selm would hand the model mux back in the middle of its edge; the",
             "* early hand-back's part in the next period is in the measured memory (osc.va mem)",
             "* the PFD compares rc and fc, ref and fb through osc.va's copies of the mux's paths",
             "Nosc vdd 0 vctrl ref sel b0 b1 b2 b3 b4 out fb y inj_en pace nsel rc fc osc_m",
             "Npfd vdd 0 rc fc sel up dn ld_up ld_dn ld_cmp pfd_m",
             "Nsel vdd 0 last y ref inj_en sel out fb selm sel_m",
             "Ncp vdd 0 up dn c0 c1 c2 c3 c4 c5 iin cp_m",
             "Nlpf vdd 0 0 iin vctrl fmid flo fhi r0 r1 r2 r3 r4 lpf_m",
             osc_model_line(params["osc"], nfine, nfree) + " " + ring_line_part(params["ring"]),
             cp_model_line(params["cp"]),
             lpf_model_line(params["lpf"]),
             ] + timing
    return "\n".join(lines)


def control_block(osdi, tstop, tmax, save, extra_cmds=""):
    pre = "\n".join(f"pre_osdi {p}" for p in osdi.values())
    return "\n".join([
        ".option method=trap",
        ".control",
        pre,
        "set num_threads=1",
        "set filetype=binary",
        f"save {save}",
        f"tran 1p {tstop:.10e} 0 {tmax:.4e} uic",
        "write out.raw",
        extra_cmds,
        ".endc",
        ".end", ""])


def pace_source(t_pace):
    """The osc's fine pace (at most 1 ps a step) from t_pace on (None: never)."""
    if t_pace is None:
        return "Vpace pace 0 0"
    return f"Vpace pace 0 PWL(0 0 {t_pace:.6e} 0 {t_pace + 20e-12:.6e} {{vdd}})"


PACE_BEFORE_STEP = 250e-9   # the fine pace starts this long before a phase step (its kappa differs
                            # from the T/80 pace's by up to 0.15 %: a disturbance the loop settles)
PACE_BEFORE_STEP_LOGIC = 150e-9   # the same in the runs with the logic (model.py): the loop
                            # settles the pace's change (up to 0.15 % of the period, 6 ps on e_k)
                            # in the 110 ns before the 10 cycles that give e_k's mean before the
                            # step (the step's own response: 20 ps to 2 % in 49 ns, to 0.2 % by
                            # 100 ns); model.py checks those 10 cycles lie within 0.4 ps


def preset_deck(params, osdi, div_so, ndiv, band, code, trim, f_ref, t_release, tstop, tmax,
                t_step=None, t_ref0=2e-9, t_rstb=10e-9, vdd=0.7, save=None, t_pace="auto"):
    """The model loop from preset codes, no logic: the filter forced to its mid level until
    t_release, then free; injection on from the start (as benches/loop.py); the divider held in
    reset until t_rstb. Optional reference phase step (20 ps) at t_step."""
    save = save or "v(out) v(ref) v(vctrl) v(fb) v(last) v(sel) v(y) v(up) v(dn)"
    if t_pace == "auto":
        t_pace = None if t_step is None else max(t_release, t_step - PACE_BEFORE_STEP)
    fmid = f"PWL(0 {{vdd}} {t_release:.6e} {{vdd}} {t_release + 10e-12:.6e} 0)"
    lines = [f"* rotrak loop model from preset codes: N {ndiv}, band {band}, pump code {code}, "
             f"trim {trim} (written by benches/lib/model_deck.py)",
             f".param vdd={vdd:.6f}",
             "Vdd vdd 0 {vdd}",
             ref_source(f_ref, t_ref0, t_step=t_step),
             bits_sources(band, 5, "b"), bits_sources(code, 6, "c"), bits_sources(trim, 5, "r"),
             f"Vfmid fmid 0 {fmid}", "Vflo flo 0 0", "Vfhi fhi 0 0",
             "Vinj inj_en 0 {vdd}",
             f"Vnsel nsel 0 {'{vdd}' if ndiv == 24 else 0}",
             f"Vrstb rstb 0 PWL(0 0 {t_rstb:.6e} 0 {t_rstb + 10e-12:.6e} {{vdd}})",
             pace_source(t_pace),
             analog_part(params, osdi),
             "* divider through d_cosim (model/rotrak_div.v)",
             "Adiv_in [rstb nsel out] [drstb dnsel dclk] div_adc",
             "Adiv [drstb dnsel dclk] [dlast ddiv] div_cos",
             "Adiv_out [dlast ddiv] [last div] div_dac",
             ".model div_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p "
             "fall_delay=1p)",
             ".model div_dac dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)",
             f".model div_cos d_cosim simulation=\"{div_so}\" delay=1p",
             "Cl last 0 1f", "Cdv div 0 1f",
             control_block(osdi, tstop, tmax, save)]
    return "\n".join(lines)


def run_deck(text, folder, name):
    """Write folder/name.sp, run ngspice (one thread; under a step-free guard: a missing shared
    object makes d_cosim hang, so the run is refused when one named in the deck is missing)."""
    from . import spice
    import re
    for so in re.findall(r'simulation="([^"]+)"', text):
        if not os.path.exists(so):
            raise ModelError(f"d_cosim library {so} is missing")
    os.makedirs(folder, exist_ok=True)
    for old in ("out.raw",):
        if os.path.exists(os.path.join(folder, old)):
            os.remove(os.path.join(folder, old))
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    log = spice.run(deck)
    raw = os.path.join(folder, "out.raw")
    if not os.path.exists(raw):
        raise ModelError(f"{name}: no raw file written")
    data = spice.read_raw(raw)
    os.remove(raw)              # read once; a model run's raw file is hundreds of MB
    return data, log


COSIM_IN = ["wd7", "wd6", "wd5", "wd4", "wd3", "wd2", "wd1", "wd0", "go", "rstn", "calq",
            "ld_cmp", "ld_dn", "ld_up", "out", "ref"]                # din[15:0], MSB first
COSIM_OUT = (["div", "last", "calfail", "locked", "rstb", "cal_en", "fhi", "flo", "fmid",
              "bias_en", "inj_en", "nsel"] + [f"r{i}" for i in range(4, -1, -1)]
             + [f"c{i}" for i in range(5, -1, -1)] + [f"b{i}" for i in range(4, -1, -1)])


def writes_sources(writes, t_setup=8e-9):
    """PWL sources for the bus master of model/rotrak_cosim.v: writes = [(t, value)], CTRL is
    written with value after the input `go` changes level at t (wdata settles t_setup before)."""
    lines = []
    go = ["0 0"]
    level = 0
    for t, _ in writes:
        a = "{vdd}" if level else "0"
        level ^= 1
        b = "{vdd}" if level else "0"
        go.append(f"{t:.6e} {a} {t + 20e-12:.6e} {b}")
    lines.append(f"Vgo go 0 PWL({' '.join(go)})")
    for bit in range(8):
        pts = ["0 0"]
        prev = 0
        for t, val in writes:
            now = (val >> bit) & 1
            if now != prev:
                ts = t - t_setup
                pts.append(f"{ts:.6e} {'{vdd}' if prev else 0} {ts + 20e-12:.6e} "
                           f"{'{vdd}' if now else 0}")
                prev = now
        lines.append(f"Vwd{bit} wd{bit} 0 PWL({' '.join(pts)})")
    return "\n".join(lines)


def logic_deck(params, osdi, cosim_so, writes, f_ref, tstop, trim_target, t_release_rst=10e-9,
               t_step=None, t_ref0=2e-9, vdd=0.7, save=None, tmax=20e-12, t_pace="auto",
               nfine=NFINE_LOGIC, nfree=NFREE):
    """The model loop with the real logic: reset pulse, then released at t_release_rst; the bus
    master writes CTRL at the times in `writes`; the RC replica (rc_cal) is a comparator of the
    trim code against trim_target (model/calq.va: cal_q = 1 while rtrim < trim_target and
    cal_en = 1, so the SAR ends at trim_target). Optional 20 ps reference phase step at t_step.
    tmax: the transient's max step; nfine, nfree: osc.va's pace while injected (T / nfine) and
    while it runs free (T / nfree)."""
    save = save or ("v(out) v(ref) v(vctrl) v(locked) v(calfail) v(inj_en) v(fmid) v(flo) "
                    "v(fhi) v(nsel) v(cal_en) v(bias_en) " + " ".join(f"v(b{i})" for i in range(5)) + " "
                    + " ".join(f"v(c{i})" for i in range(6)) + " "
                    + " ".join(f"v(r{i})" for i in range(5)))
    rst = (f"PWL(0 0 0.3n 0 0.32n {{vdd}} 0.6n {{vdd}} 0.62n 0 {t_release_rst:.6e} 0 "
           f"{t_release_rst + 20e-12:.6e} {{vdd}})")
    if t_pace == "auto":
        t_pace = None if t_step is None else t_step - PACE_BEFORE_STEP_LOGIC
    lines = [f"* rotrak loop model with the real logic (written by benches/lib/model_deck.py)",
             f".param vdd={vdd:.6f}",
             "Vdd vdd 0 {vdd}",
             ref_source(f_ref, t_ref0, t_step=t_step),
             f"Vrstn rstn 0 {rst}",
             pace_source(t_pace),
             writes_sources(writes),
             "Ncalq vdd 0 cal_en r0 r1 r2 r3 r4 calq calq_m",
             f".model calq_m rotrak_calq target={int(trim_target)} vsup={vdd:.6f}",
             analog_part(params, osdi, nfine, nfree),
             "* the logic, the divider and the bus master through d_cosim (model/rotrak_cosim.v)",
             f"Acin [{' '.join(COSIM_IN)}] [{' '.join('d_' + n for n in COSIM_IN)}] cos_adc",
             f"Acos [{' '.join('d_' + n for n in COSIM_IN)}] "
             f"[{' '.join('q_' + n for n in COSIM_OUT)}] cos_m",
             f"Acout [{' '.join('q_' + n for n in COSIM_OUT)}] [{' '.join(COSIM_OUT)}] cos_dac",
             ".model cos_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p "
             "fall_delay=1p)",
             ".model cos_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
             f".model cos_m d_cosim simulation=\"{cosim_so}\" delay=1p",
             "\n".join(f"Cq_{n} {n} 0 1f" for n in COSIM_OUT),
             control_block(osdi, tstop, tmax, save)]
    return "\n".join(lines)


def rtl_sources():
    """The logic's SystemVerilog sources: rtl/*.sv of the project (ROTRAK_RTL may name another
    folder while the logic is developed elsewhere)."""
    import glob
    folder = os.environ.get("ROTRAK_RTL") or os.path.join(ROOT, "rtl")
    src = sorted(glob.glob(os.path.join(folder, "*.sv")))
    if not any(os.path.basename(s) == "rotrak_ctrl.sv" for s in src):
        raise ModelError(f"no rtl/rotrak_ctrl.sv in {folder}")
    return src


def compile_cosim(run_dir):
    """The d_cosim library of the logic, the divider and the bus master."""
    return compile_verilog(run_dir, "rotrak_cosim.v",
                           [os.path.join(MODEL, "rotrak_div.v")] + rtl_sources())
