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
                  "code0": 12, "rstep": 0.02, "vmid": 0.4, "vlo": 0.3, "vhi": 0.5,
                  "gfi": 2e-4, "gfmp": 1.2e-5},
          "pfd": {"trst": 33e-12, "dck": 0.75e-12, "tdo": 4.7e-12, "dlsu": 37e-12, "dlsd": 47e-12},
          "sel": {"tset": 16.7e-12, "tsetm": 15.2e-12, "trel": 27.4e-12, "trelm": 26.2e-12},
          "ring": {16: {"gref": 1.57, "mem": 0.10}, 24: {"gref": 1.61, "mem": 0.06}}}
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


def test_timing_lines_by_block_and_mode():
    """Every block's timing goes on its .model line; the ring's pair by mode on osc.va's; a block
    whose timing was not measured fails instead of taking a default."""
    text = md.analog_part(PARAMS, OSDI)
    osc = next(ln for ln in text.splitlines() if ln.startswith(".model osc_m"))
    assert "gref=1.57 mem=0.1 gref24=1.61 mem24=0.06" in osc
    assert any(ln.startswith(".model pfd_m rotrak_pfd") and "dlsd=" in ln
               for ln in text.splitlines())
    assert any(ln.startswith(".model sel_m rotrak_selgate") and "trelm=" in ln
               for ln in text.splitlines())
    one = dict(PARAMS, ring={24: {"gref": 1.61, "mem": 0.06}})
    assert "gref=1.61 mem=0.06 gref24=1.61 mem24=0.06" in md.analog_part(one, OSDI)
    for key in ("pfd", "sel", "ring"):
        with pytest.raises(md.ModelError):
            md.analog_part({k: v for k, v in PARAMS.items() if k != key}, OSDI)
    with pytest.raises(md.ModelError):
        md.analog_part(dict(PARAMS, ring={32: {"gref": 1.6, "mem": 0.06}}), OSDI)


@pytest.mark.parametrize("key", ["rstep", "g0", "gfi", "gfmp"])
def test_lpf_line_has_no_defaults(key):
    """The model filter's trim step and leak come from the measurement: a missing one fails
    instead of becoming 0."""
    line = md.lpf_model_line(PARAMS["lpf"])
    assert "rstep=0.02 " in line and "g0=0.000000e+00 " in line
    lpf = {k: v for k, v in PARAMS["lpf"].items() if k != key}
    with pytest.raises(md.ModelError, match=key):
        md.lpf_model_line(lpf)
