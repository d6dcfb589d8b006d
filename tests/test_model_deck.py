"""Tests of benches/lib/model_deck.py's deck text: osc.va's paces and the fine pace's start."""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.lib import model_deck as md  # noqa: E402

OSC = {"v": [0.3, 0.4, 0.5], "base": [120e-12, 105e-12, 100e-12],
       "bits": [[d * 2 ** i for d in (11e-12, 9e-12, 8e-12)] for i in range(5)],
       "g": [-3e7, -8e7, -1e8]}
PARAMS = {"osc": OSC, "cp": {"up": [1e-8] + [5e-7 * 2 ** i for i in range(6)],
                             "dn": [1e-8] + [5e-7 * 2 ** i for i in range(6)]},
          "lpf": {"c0": 4e-13, "c1": 1e-13, "c2": 5e-14, "r1": 1e5, "r2": 1e5, "g0": 0.0,
                  "code0": 12, "rstep": 0.02, "vmid": 0.4, "vlo": 0.3, "vhi": 0.5}, "pfd": {}}
OSDI = {n: f"/nowhere/{n}.osdi" for n in md.VA}


def _pace(line, name):
    m = re.search(rf"\b{name}=(\S+)", line)
    assert m, name
    return float(m.group(1))


def test_osc_line_paces_and_kappas():
    """The preset runs (closed-loop bench) keep T / 80 and T / 20 with their kappas; the runs
    with the logic take T / 40 while injected; a pace without a kappa fails."""
    line = md.osc_model_line(OSC)
    assert _pace(line, "nfine") == 80 and _pace(line, "kfine") == pytest.approx(3.05591)
    assert _pace(line, "nfree") == 20 and _pace(line, "kfree") == pytest.approx(3.11891)
    line = md.osc_model_line(OSC, 40, 14)
    assert _pace(line, "kfine") == pytest.approx(3.06895)
    assert _pace(line, "kfree") == pytest.approx(3.21146)
    with pytest.raises(md.ModelError):
        md.osc_model_line(OSC, 33)
    with pytest.raises(md.ModelError):
        md.osc_model_line(OSC, 80, 10)


def test_logic_and_preset_decks_paces():
    t_step = 4.6105e-6
    text = md.logic_deck(PARAMS, OSDI, "/nowhere/cos.so", [(22e-9, 1)], 250e6, t_step + 320e-9,
                         12, t_step=t_step)
    line = next(ln for ln in text.splitlines() if ln.startswith(".model osc_m"))
    assert _pace(line, "nfine") == md.NFINE_LOGIC == 40
    assert _pace(line, "nfree") == 20
    vp = next(ln for ln in text.splitlines() if ln.startswith("Vpace"))
    t_on = float(vp.split()[5])               # PWL(0 0 t_pace 0 t_pace+20p vdd)
    assert t_on == pytest.approx(t_step - 150e-9, abs=1e-15)
    pre = md.preset_deck(PARAMS, OSDI, "/nowhere/div.so", 16, 15, 30, 12, 250e6, 20e-9,
                         t_step + 320e-9, 20e-12, t_step=t_step)
    line = next(ln for ln in pre.splitlines() if ln.startswith(".model osc_m"))
    assert _pace(line, "nfine") == 80
    vp = next(ln for ln in pre.splitlines() if ln.startswith("Vpace"))
    assert float(vp.split()[5]) == pytest.approx(t_step - 250e-9, abs=1e-15)


@pytest.mark.parametrize("key", ["rstep", "g0"])
def test_lpf_line_has_no_defaults(key):
    """The model filter's trim step and leak come from the measurement: a missing one fails
    instead of becoming 0."""
    line = md.lpf_model_line(PARAMS["lpf"])
    assert "rstep=0.02 " in line and "g0=0.000000e+00 " in line
    lpf = {k: v for k, v in PARAMS["lpf"].items() if k != key}
    with pytest.raises(md.ModelError, match=key):
        md.lpf_model_line(lpf)
