"""The logic bench catches the planted bugs of tests/cases/logic_bugs/ (each a patch of rtl/ that
says in its first lines that it is a deliberate test bug): each is applied to a copy of rtl/ and
benches/logic/ in a temporary folder, the bench runs there as signoff runs it
(benches/logic/run.sh), and it must finish with failures > 0 and the named scenario reported as
MISS. The clean copy must give failures = 0 with every listed scenario run, and a copy whose
structural check cannot run must end the bench with no figure. The runs go two at a time (about
7 s each on its own; the last one is short).
"""
import copy
import importlib.util
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUGS = ROOT / "tests" / "cases" / "logic_bugs"
# patch: the scenario that must catch it
CAUGHT_BY = {
    "no_lock_sense_synchronisers": "synchronisers_in_netlist",
    "loss_count_never_leaks": "loss_of_lock_one_bad_cycle_in_six",
    "manual_write_keeps_valid": "manual_code_write_clears_valid",
    "ld_cmp_rising_edge": "lock_sense_change_at_clock_edge",
}
N_LISTED = sum(1 for ln in (ROOT / "benches" / "logic" / "cases.txt").read_text().splitlines()
               if ln.split("#", 1)[0].strip())


def break_the_check(tmp):
    """The structural check's Yosys script made to fail (a pass that does not exist); the
    simulation cut to its counts line, so that only the check can fail the bench (and the run
    is short)."""
    f = tmp / "benches" / "logic" / "syncs.py"
    text = f.read_text()
    old = 'synth -flatten -top rotrak_ctrl; "'
    assert text.count(old) == 1
    f.write_text(text.replace(old, 'no_such_pass; "'))
    f = tmp / "benches" / "logic" / "tb_rotrak.sv"
    text = f.read_text()
    old = "  initial begin\n    // -------------------------------------------------------------- 1:"
    assert text.count(old) == 1
    f.write_text(text.replace(old, old.replace(
        "begin\n", 'begin\n    $display("tb counts: failures 0, cases 0"); $finish;\n')))


def run_copy(tmp, patch):
    """rtl/ and benches/logic/ copied to tmp, patch (a patch file, a function that edits the copy,
    or None) applied (files with patch -p1), the bench run there. Returns (exit code, output
    lines)."""
    shutil.copytree(ROOT / "rtl", tmp / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", tmp / "benches" / "logic")
    os.symlink(ROOT / ".venv", tmp / ".venv")
    if callable(patch):
        patch(tmp)
    elif patch is not None:
        p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=tmp,
                           capture_output=True, text=True, timeout=60)
        assert p.returncode == 0, f"{patch.name} does not apply: {p.stdout}{p.stderr}"
    env = dict(os.environ, SIGNOFF_DIR=str(tmp / "out"), TMPDIR="/tmp")
    p = subprocess.run(["sh", "benches/logic/run.sh"], cwd=tmp, env=env, capture_output=True,
                       text=True, timeout=300)
    return p.returncode, p.stdout.splitlines()


def figures(lines):
    f = [int(m.group(1)) for ln in lines for m in [re.fullmatch(r"failures = (\d+)", ln)] if m]
    c = [int(m.group(1)) for ln in lines for m in [re.fullmatch(r"cases = (\d+)", ln)] if m]
    assert len(f) == 1 and len(c) == 1, "no figures: " + "\n".join(lines[-5:])
    return f[0], c[0]


def verdict(lines, name):
    v = [m.group(1) for ln in lines for m in [re.match(rf"case \d+ {name}: (pass|MISS), ", ln)] if m]
    assert len(v) == 1, f"scenario {name} reported {len(v)} times"
    return v[0]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    for tool in ("yosys", "iverilog", "vvp", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: the logic bench cannot run")
    patches = {p.stem: p for p in sorted(BUGS.glob("*.patch"))}
    assert set(patches) == set(CAUGHT_BY), f"patches {sorted(patches)} against {sorted(CAUGHT_BY)}"
    jobs = {"clean": None, "check_broken": break_the_check, **patches}
    with ThreadPoolExecutor(max_workers=2) as ex:
        fut = {k: ex.submit(run_copy, tmp_path_factory.mktemp(k), p) for k, p in jobs.items()}
        return {k: f.result() for k, f in fut.items()}


def test_each_patch_says_it_is_a_deliberate_test_bug():
    for p in sorted(BUGS.glob("*.patch")):
        assert p.read_text().startswith("Deliberate test bug"), p.name
        assert "DELIBERATE TEST BUG" in p.read_text(), p.name


def test_the_clean_bench_passes(runs):
    rc, lines = runs["clean"]
    assert rc == 0, "\n".join(lines[-10:])
    assert figures(lines) == (0, N_LISTED)
    for name in CAUGHT_BY.values():
        assert verdict(lines, name) == "pass"


def test_a_structural_check_that_cannot_run_fails_the_bench(runs):
    rc, lines = runs["check_broken"]
    assert rc != 0
    assert "logic bench: the synchroniser check failed to run" in lines
    assert not any(ln.startswith(("failures =", "cases =")) for ln in lines)


@pytest.mark.parametrize("bug", sorted(CAUGHT_BY))
def test_the_bench_catches_the_planted_bug(runs, bug):
    rc, lines = runs[bug]
    assert rc == 0, "\n".join(lines[-10:])
    f, c = figures(lines)
    assert f > 0 and c == N_LISTED
    assert verdict(lines, CAUGHT_BY[bug]) == "MISS"


# ---- the structural check (benches/logic/syncs.py) on the real netlist with one fault wired in:
# each crossing that the bench's runs above do not break is broken here in a copy of the netlist

_spec = importlib.util.spec_from_file_location("syncs", ROOT / "benches" / "logic" / "syncs.py")
syncs = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(syncs)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH: the structural check cannot run")
    return syncs.synth(tmp_path_factory.mktemp("syncs"), root=ROOT)


def bits(mod, net):
    return mod["netnames"][net]["bits"]


def add_cell(mod, typ, ins, out_bit):
    pins = dict(zip("AB", ins))
    mod["cells"][f"planted_{len(mod['cells'])}"] = {
        "type": typ, "port_directions": {**{p: "input" for p in pins}, "Y": "output"},
        "connections": {**{p: [b] for p, b in pins.items()}, "Y": [out_bit]}}


def new_bit(mod):
    return 1 + max(b for c in mod["cells"].values() for v in c["connections"].values()
                   for b in v if isinstance(b, int))


def through_not(mod, src_bit):
    """An inverter between src_bit and the D pin of its one flop load."""
    nl = syncs.Netlist(mod)
    (cn, pin), = [ld for ld in nl.loads[src_bit] if ld[1] == "D"]
    nb = new_bit(mod)
    mod["cells"][cn]["connections"]["D"] = [nb]
    add_cell(mod, "$_NOT_", [src_bit], nb)


def test_the_structural_check_passes_the_netlist(netlist):
    ok, detail, misses = syncs.check(syncs.Netlist(copy.deepcopy(netlist)))
    assert ok and not misses, misses
    assert "div to clk_ref 10 bits" in detail and "clk_ref to div 1 bits" in detail


EXPECT = {   # words of the miss each fault must give
    "cal_q_first_flop_loaded": "cal_q's first flop has 2 loads",
    "gray_bit_through_logic": "takes the ['div'] domain through logic",
    "count_enable_through_logic": "takes the ['clk_ref'] domain through logic",
    "div_sampled": "div reaches 1 pins that are not a flop's clock",
    "reset_as_data": "rst_n reaches 1 pins that are not an asynchronous reset",
    "ld_up_second_flop_loaded": "ld_up's second flop has 2 loads",
}


@pytest.mark.parametrize("fault", ["cal_q_first_flop_loaded", "gray_bit_through_logic",
                                   "count_enable_through_logic", "div_sampled", "reset_as_data",
                                   "ld_up_second_flop_loaded"])
def test_the_structural_check_misses_a_broken_crossing(netlist, fault):
    mod = copy.deepcopy(netlist)
    if fault == "cal_q_first_flop_loaded":
        add_cell(mod, "$_NOT_", [bits(mod, "u_seq.u_calq.s1")[0]], new_bit(mod))
    elif fault == "gray_bit_through_logic":
        through_not(mod, bits(mod, "u_cnt.gray")[3])
    elif fault == "count_enable_through_logic":
        through_not(mod, bits(mod, "u_seq.cnt_en")[0])
    elif fault == "div_sampled":
        nb = new_bit(mod)
        mod["cells"]["planted_ff"] = {
            "type": "$_DFF_PN0_",
            "port_directions": {"C": "input", "D": "input", "Q": "output", "R": "input"},
            "connections": {"C": mod["ports"]["clk_ref"]["bits"], "D": mod["ports"]["div"]["bits"],
                            "Q": [nb], "R": mod["ports"]["rst_n"]["bits"]}}
    elif fault == "reset_as_data":
        add_cell(mod, "$_AND_", [mod["ports"]["rst_n"]["bits"][0], bits(mod, "u_lock.cmp_d")[0]],
                 new_bit(mod))
    elif fault == "ld_up_second_flop_loaded":
        add_cell(mod, "$_NOT_", [bits(mod, "u_lock.u_up.s1")[0]], new_bit(mod))
    ok, detail, misses = syncs.check(syncs.Netlist(mod))
    assert not ok and misses
    assert any(EXPECT[fault] in m for m in misses), misses


def test_the_structural_check_cannot_run_without_a_port(netlist):
    mod = copy.deepcopy(netlist)
    del mod["ports"]["ld_cmp"]
    with pytest.raises(syncs.CheckError):
        syncs.check(syncs.Netlist(mod))
