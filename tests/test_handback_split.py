"""benches/blocks/handback_split.py: the wire loads of the named subcircuits only go to {cwire_hi}."""
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "blocks"))
import handback_split as hs  # noqa: E402

TEXT = """* two cells
.subckt a vdd vss x
Cw_x x vss {cwire}
.ends a
.SUBCKT B vdd vss y
Cw_y y vss {cwire}
Cw_z z vss {cwire}
.ends B
Cw_top top 0 {cwire}
"""


def test_only_the_named_subckts_are_loaded():
    out = hs.load_subckts(TEXT, ("b",))
    assert out.count("{cwire_hi}") == 2 and out.count("{cwire}") == 2
    assert "Cw_x x vss {cwire}\n" in out and "Cw_top top 0 {cwire}\n" in out
    out = hs.load_subckts(TEXT, ("a",))
    assert out.count("{cwire_hi}") == 1 and "Cw_x x vss {cwire_hi}" in out


def test_no_group_leaves_the_text():
    assert hs.load_subckts(TEXT, ()) == TEXT


def test_groups_name_the_hand_back_decks_nets():
    nets = [n for _s, ns in hs.GROUPS.values() for n in ns]
    assert len(nets) == len(set(nets))
    assert {"sel", "selm", "out", "fb", "ref"} <= set(nets)


def test_every_group_net_has_its_wire_load_in_the_bench_deck(monkeypatch):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import handback as hb
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    txt = hb.deck("t", band=3, ndiv=24, vctrl="0.4", tstop=1e-9, tmax=2e-12, rdrv=1000.0,
                  rref=1000.0)
    for _s, nets in hs.GROUPS.values():
        for n in nets:
            assert f"Cw_{n} {n} 0 {{cwire}}\n" in txt
