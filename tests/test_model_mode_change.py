"""The model bench's mode-change figure (benches/model.py, mode_changes; row mode_change: "the
slower of 16 to 24 and 24 to 16", from the register write to the lock flag in the new mode), on
a synthetic run in place of the model's simulation: the reference at 250 MHz, the lock flag
rising a known time after each write's edge (the 5th reference edge after the bus master's go),
nsel that of the new mode. Each order of the two changes' times gives the slower one.
"""
import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("model_bench_modes",
                                               os.path.join(ROOT, "benches", "model.py"))
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)

VDD = 0.7
TREF = 4e-9


def fake_run(delays):
    """A run_logic stand-in: lock flag rises delays[i] after write i's edge (cold start, calibrate
    N = 24, 24 to 16, 16 to 24) and falls 3 cycles after the next write's edge."""
    def run(work, name, params, osdi, so, writes, f_ref, tstop, trim, vdd):
        k = np.arange(int(tstop / TREF) + 1)
        up, dn = 2e-9 + k * TREF, 2e-9 + k * TREF + TREF / 2
        t_ref_pts = np.sort(np.concatenate((up - 5e-12, up + 5e-12, dn - 5e-12, dn + 5e-12)))
        v_ref = np.tile([0.0, VDD, VDD, 0.0], k.size)
        t_ref_pts, v_ref = t_ref_pts[t_ref_pts < tstop], v_ref[:np.sum(t_ref_pts < tstop)]
        edges = [mb.write_edge(up, w) for w, _ in writes]
        lk_t, lk_v, ns_t, ns_v = [0.0], [0.0], [0.0], [0.0]
        for i, e in enumerate(edges):
            rise = e + delays[i]
            fall = edges[i + 1] + 3 * TREF if i + 1 < len(edges) else tstop
            lk_t += [rise - 1e-12, rise + 1e-12, fall - 1e-12, fall + 1e-12]
            lk_v += [0.0, VDD, VDD, 0.0]
            n24 = i in (1, 3)
            ns_t += [e - 1e-12, e + 1e-12]
            ns_v += [ns_v[-1], VDD if n24 else 0.0]
        lk_t.append(tstop)
        lk_v.append(0.0)
        ns_t.append(tstop)
        ns_v.append(ns_v[-1])
        t = np.unique(np.concatenate((t_ref_pts, lk_t, ns_t, np.linspace(0, tstop, 2001))))
        data = {"time": t, "v(ref)": np.interp(t, t_ref_pts, v_ref),
                "v(locked)": np.interp(t, lk_t, lk_v), "v(nsel)": np.interp(t, ns_t, ns_v)}
        for i in range(5):
            data[f"v(b{i})"] = np.zeros_like(t)
        for i in range(6):
            data[f"v(c{i})"] = np.full_like(t, VDD if i == 2 else 0.0)
        return data, 1.0
    return run


@pytest.mark.parametrize("d24_16,d16_24", [(300e-9, 200e-9), (200e-9, 300e-9), (250e-9, 251e-9)])
def test_mode_change_is_the_slower_of_the_two(monkeypatch, tmp_path, d24_16, d16_24):
    monkeypatch.setattr(mb, "run_logic", fake_run([3.8e-6, 3.8e-6, d24_16, d16_24]))
    msgs = []
    mc, _ = mb.mode_changes(str(tmp_path), None, None, None, 12, VDD, msgs.append)
    # from each write's edge (not the go time, 5 cycles earlier) to the flag
    assert mc == pytest.approx(max(d24_16, d16_24), abs=2e-12)
    assert len([m for m in msgs if "stored codes" in m]) == 2


def test_mode_change_without_a_lock_flag_fails(monkeypatch, tmp_path):
    # the 16 to 24 change's flag comes after the end of its window: no figure
    monkeypatch.setattr(mb, "run_logic", fake_run([3.8e-6, 3.8e-6, 200e-9, 0.9e-6]))
    with pytest.raises(mb.BenchError, match="no lock flag"):
        mb.mode_changes(str(tmp_path), None, None, None, 12, VDD, lambda m: None)
