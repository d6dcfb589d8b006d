"""Generates tests/cases/phase_*.json, the self-made cases of tests/test_phase_per_cycle.py.

    .venv/bin/python tests/cases/phase_make_cases.py

Each case gives the reference edges and the output edges in closed form (the test rebuilds them
from these parameters), and the expected phase per cycle:

* phase_jump: N = 24, tref = 4 ns, reference edges at 2 ns + k tref, delayed by 20 ps from the
  step (t_step between edges 30 and 31); output edges on a grid delayed by d0 = 37 ps from the
  reference, every edge of the cycles after the step (cycle 31 on: the edges after the injected
  edge of cycle 30) 20 ps later: the phase is 0 before the step and 20 ps from cycle 31 on.
* phase_ramp: N = 16, the output edge j of cycle k (k > k0) lies at grid + d0 + s_k, with
  s_k = 20 ps (1 - 0.5^(k - k0)) for every edge of the cycle: phase s_k.
* phase_inner: N = 16, after the step edge i of the cycle (i = 1..N) is shifted by 20 ps i / N
  (the ring slow while the injected edge is on time): phase 20 ps (N + 1) / (2 N).
"""
import json
import os

HERE = os.path.dirname(os.path.abspath(__file__))


def write(name, obj):
    obj["generated_by"] = "tests/cases/phase_make_cases.py"
    with open(os.path.join(HERE, name + ".json"), "w") as f:
        json.dump(obj, f, indent=1)


def main():
    common = {"tref": 4e-9, "t0": 2e-9, "n_cycles": 60, "k_step": 30, "step": 20e-12,
              "d0": 37e-12}
    write("phase_jump", dict(common, n_div=24, kind="jump",
                             expect={"before": 0.0, "after": 20e-12}))
    write("phase_ramp", dict(common, n_div=16, kind="ramp",
                             expect={"before": 0.0, "after": "20e-12 (1 - 0.5^(k - k0))"}))
    write("phase_inner", dict(common, n_div=16, kind="inner",
                              expect={"before": 0.0, "after": 20e-12 * 17 / 32}))


if __name__ == "__main__":
    main()
