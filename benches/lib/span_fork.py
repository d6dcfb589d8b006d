"""Design check (not a sign-off bench): one closed-loop run, forked in lock into two runs that
differ only in their time step, to tell the simulator's step from the circuit in e_k.

`python benches/lib/span_fork.py DECK OUT --gate-ns G --fork-ns F --span-ns S [--fine-ps P]
[--fine-opt NAME=VALUE ...] [--tran-tmax-ps T]`, with SPICE_USERINIT_DIR set (the run folder's
spice/ of a `signoff sim ... loop` run) and DECK that run's closed-loop deck (closed/closed.sp,
run from its folder). The deck is copied into OUT with its save line taken out (ngspice then
keeps every node) and an extra step pacer: a sine of 1 / (7.5 P) on its own 1 ohm / 1 pF node,
gated by the DC source Vpg2 (0 until the fork), so that trap takes about P everywhere once it is
on (the loop bench's edge pacer, benches/loop.py, edge_pacer, without the envelope).

The run: trap at T (the bench's max step, 5 ps at N = 16) from 0; at G the bench's windows of
finer steps go on (vpg dc = 1, as the bench's driver does FINE_LEAD before its step); at F the
process halts and forks (os.fork: both halves hold the same ngspice state, bit for bit). The
child ('base') resumes to F + S as it is; the parent ('fine') waits for it to end (one ngspice at
a time), then switches Vpg2 on and each --fine-opt (ngspice 'option NAME=VALUE'), and resumes to
F + S. Each writes OUT/NAME.raw and OUT/NAME.log; the parent then prints e_k per reference cycle
(benches/lib/lockmeas.py, cycle_errors, the loop bench's own e_k) of both from F on, and the
median time step of each span, and writes OUT/cycles.csv. The reference is never stepped.
"""
from __future__ import annotations

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lib import lockmeas  # noqa: E402
from lib import spice  # noqa: E402
from lib.ngshared import NgShared  # noqa: E402

PACE_RATIO = 7.5     # trap takes about this many steps a cycle of an isolated sine pacer


def fork_deck(src, dst, fine_s):
    """The deck `src` with its save line taken out and the gated global pacer added."""
    text = open(src).read()
    text, n = re.subn(r"(?m)^save .*\n", "", text)
    if n != 1:
        raise SystemExit(f"{src}: {n} save lines, not 1")
    fp = 1.0 / (PACE_RATIO * fine_s)
    pacer = ("Vpg2 pg2 0 0\n"
             f"Bgpace gpace 0 V = v(pg2) * sin(6.283185307*{fp:.6e}*time)\n"
             "Rgpace gpace gpacen 1\nCgpace gpacen 0 1p\n")
    if text.count("\n.control") != 1:
        raise SystemExit(f"{src}: no single .control block")
    text = text.replace("\n.control", "\n" + pacer + ".control", 1)
    with open(dst, "w") as f:
        f.write(text)


def halt_at(ng, t):
    ng.cmd("delete all")
    ng.cmd(f"stop when time > {t:.9e}")


def branch_log(path):
    f = open(path, "w")

    def echo(text):
        f.write(text + "\n")
        f.flush()
    return echo


def cycles_of(raw, vdd, ndiv, t_from):
    d = spice.read_raw(raw)
    t = d["time"]
    t_out = lockmeas.rising_crossings(t, d["v(clk_out)"], vdd / 2)
    t_ref = lockmeas.rising_crossings(t, d["v(ref)"], vdd / 2)
    cyc = lockmeas.cycle_errors(t_out, t_ref, ndiv)
    sel = cyc.t_begin >= t_from
    dt = np.diff(t[t >= t_from])
    return cyc.t_ref[sel], cyc.e[sel], float(np.median(dt)), int(dt.size)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck")
    ap.add_argument("out")
    ap.add_argument("--gate-ns", type=float, required=True)
    ap.add_argument("--fork-ns", type=float, required=True)
    ap.add_argument("--span-ns", type=float, required=True)
    ap.add_argument("--tran-tmax-ps", type=float, default=5.0)
    ap.add_argument("--fine-ps", type=float, default=None,
                    help="the fine half's step everywhere (the global pacer); none: pacer off")
    ap.add_argument("--fine-opt", action="append", default=[], metavar="NAME=VALUE")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--ndiv", type=int, required=True)
    a = ap.parse_args(argv)
    os.makedirs(a.out, exist_ok=True)
    deck = os.path.join(os.path.dirname(os.path.abspath(a.deck)), "fork.sp")
    fork_deck(a.deck, deck, (a.fine_ps or 1.0) * 1e-12)
    os.chdir(os.path.dirname(deck))
    t_gate, t_fork, t_end = a.gate_ns * 1e-9, a.fork_ns * 1e-9, (a.fork_ns + a.span_ns) * 1e-9
    prefix = branch_log(os.path.join(a.out, "prefix.log"))
    ng = NgShared(echo=prefix)
    ng.start_up()
    ng.cmd("source fork.sp")
    ng.cmd(f"stop when time > {t_gate:.9e}")
    ng.cmd(f"tran 1p {t_end + 1e-9:.9e} 0 {a.tran_tmax_ps * 1e-12:.4e} uic")
    ng.cmd("alter vpg dc = 1")
    halt_at(ng, t_fork)
    ng.cmd("resume")
    t_now = float(ng.vec("time")[-1])
    if t_now < t_fork:
        raise SystemExit(f"the prefix ended at {t_now * 1e9:.3f} ns")
    sys.stdout.flush()
    pid = os.fork()
    name = "base" if pid == 0 else "fine"
    ng._echo = branch_log(os.path.join(a.out, name + ".log"))
    if pid == 0:
        try:
            halt_at(ng, t_end)
            ng.cmd("resume")
            ng.cmd(f"write {os.path.join(a.out, 'base.raw')}")
        finally:
            os._exit(0)
    _, status = os.waitpid(pid, 0)
    if status != 0 or not os.path.isfile(os.path.join(a.out, "base.raw")):
        raise SystemExit(f"the base half failed ({status})")
    if a.fine_ps:
        ng.cmd("alter vpg2 dc = 1")
    for opt in a.fine_opt:
        ng.cmd(f"option {opt}")
    halt_at(ng, t_end)
    ng.cmd("resume")
    ng.cmd(f"write {os.path.join(a.out, 'fine.raw')}")
    res = {}
    for nm in ("base", "fine"):
        res[nm] = cycles_of(os.path.join(a.out, nm + ".raw"), a.vdd, a.ndiv, t_fork)
        print(f"{nm}: median step {res[nm][2] * 1e12:.3f} ps, {res[nm][3]} points in the span")
    tb, eb = res["base"][:2]
    tf, ef = res["fine"][:2]
    n = min(tb.size, tf.size)
    with open(os.path.join(a.out, "cycles.csv"), "w") as f:
        f.write("# e_k per reference cycle from the fork on: t_ref_ns, base_ps, fine_ps\n")
        for k in range(n):
            f.write(f"{tb[k] * 1e9:.4f},{eb[k] * 1e12:.4f},{ef[k] * 1e12:.4f}\n")
            print(f"{tb[k] * 1e9:9.3f} {eb[k] * 1e12:8.3f} {ef[k] * 1e12:8.3f}")
    for nm, e in (("base", eb[:n]), ("fine", ef[:n])):
        d = np.diff(e)
        print(f"{nm}: mean {np.mean(e) * 1e12:.3f} ps, rms about the mean {np.std(e) * 1e12:.3f} ps,"
              f" rms of cycle-to-cycle change {np.sqrt(np.mean(d ** 2)) * 1e12:.3f} ps, largest "
              f"|change| {np.max(np.abs(d)) * 1e12:.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
