"""tools/regmap.py: the RTL, the logic bench and docs/registers.md against docs/regmap.toml, each
way; a copy of a text with one thing changed (an address, a bit, a reset value, a row) fails."""
import copy
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import regmap  # noqa: E402

RM = regmap.load()
REGS = (ROOT / "rtl" / "rotrak_regs.sv").read_text()
CODES = (ROOT / "rtl" / "rotrak_codes.sv").read_text()
TB = (ROOT / "benches" / "logic" / "tb_rotrak.sv").read_text()
DOC = (ROOT / "docs" / "registers.md").read_text()


def once(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_every_text_matches_the_source():
    assert regmap.check_all() == []


def test_the_map_itself():
    assert [r["name"] for r in RM["register"]] == ["CTRL", "STATUS", "SEQ", "RTRIM", "BAND0", "ICP0",
                                                   "BAND1", "ICP1", "KDLO", "KDHI"]
    assert [regmap.register_reset(r) for r in RM["register"]] == [0, 0, 0, 16, 16, 20, 16, 20, 0, 0]
    assert regmap.bit_range("6:5") == (6, 5) and regmap.bit_range("7") == (7, 7)
    for bad in ("8", "0:3", "a"):
        with pytest.raises(regmap.RegmapError):
            regmap.bit_range(bad)


# ---------------------------------------------------------------- the RTL
@pytest.mark.parametrize("old,new,what", [
    ("A_KDHI   = 4'h9;", "A_KDHI   = 4'hA;", "RTL addresses"),                    # one address
    ("A_KDHI   = 4'h9;", "A_KDHI   = 4'h9;\n  localparam logic [3:0] A_SPARE  = 4'hA;", "RTL addresses"),
    ("{busy, trim_end, active_mode, bus_err, cal_fail, cal_done, lol, locked}",
     "{busy, trim_end, active_mode, bus_err, cal_fail, cal_done, locked, lol}", "RTL read-back fields"),
    ("{3'b000, no_recal, override, use_stored, mode, enable}",
     "{2'b00, no_recal, override, use_stored, mode, 2'b00}", "RTL read-back"),      # a field gone
    ("mode        <= pwdata[1];", "mode        <= pwdata[2];", "RTL field writes"),
    ("acc_status && pwdata[4])", "acc_status && pwdata[5])", "RTL write-1-to-clear"),
    ("      A_ICP1:   acc_icp1   = code_ok && icp_ok;\n", "", "RTL registers that take writes"),
    ("no_recal    <= 1'b0;\n      start_pulse", "no_recal    <= 1'b1;\n      start_pulse", "RTL reset"),
])
def test_rtl_change_fails(old, new, what):
    got = regmap.check_rtl(RM, once(REGS, old, new), CODES)
    assert got and all(g.startswith(("RTL",)) for g in got)
    assert any(g.startswith(what) for g in got), got


def test_rtl_code_reset_change_fails():
    got = regmap.check_rtl(RM, REGS, once(CODES, "BAND_RST  = 5'd16", "BAND_RST  = 5'd17"))
    assert len(got) == 2 and all("BAND_RST = 17" in g for g in got)      # BAND0 and BAND1


def test_rtl_unrecognised_text_raises():
    with pytest.raises(regmap.RegmapError):
        regmap.check_rtl(RM, re.sub(r"localparam logic \[3:0\] A_", "localparam A_", REGS), CODES)
    with pytest.raises(regmap.RegmapError):
        regmap.check_rtl(RM, once(REGS, "A_KDLO:   prdata = kdlo;", "A_KDLO:   prdata = kdlo + 1;"), CODES)
    with pytest.raises(regmap.RegmapError):
        regmap.check_rtl(RM, once(REGS, "{2'b00, icp1}", "{2'b01, icp1}"), CODES)


# ---------------------------------------------------------------- the logic bench
@pytest.mark.parametrize("old,new,what", [
    ("A_KDLO = 4'h8", "A_KDLO = 4'hB", "bench addresses"),
    ("C_OVR = 8'h08", "C_OVR = 8'h40", "bench CTRL bit constants"),
    ("C_START = 8'h80;", "C_START = 8'h80, C_SPARE = 8'h20;", "bench CTRL bit constants"),
])
def test_bench_change_fails(old, new, what):
    got = regmap.check_bench(RM, once(TB, old, new))
    assert got and all(g.startswith(what) for g in got), got


def test_bench_reset_readback_change_fails():
    want = "{48'h0, 8'h00, 8'h00, 8'h14, 8'h10, 8'h14, 8'h10, 8'h10, 8'h00, 8'h00, 8'h00}"
    assert TB.count(want) == 2
    tb = TB.replace(want, "{48'h0, 8'h00, 8'h00, 8'h14, 8'h10, 8'h14, 8'h10, 8'h0F, 8'h00, 8'h00, 8'h00}", 1)
    got = regmap.check_bench(RM, tb)
    assert len(got) == 1 and got[0].startswith("bench reset read-back 1")


# ---------------------------------------------------------------- docs/registers.md
@pytest.mark.parametrize("old,new,n", [
    ("| 0x9 | KDHI | 7:0 |", "| 0xB | KDHI | 7:0 |", 2),                 # one address: 1 each way
    ("| | | 5 | `valid1` | 0 | R | same for mode 1 |\n", "", 1),               # a field gone
    ("| | | 7 | `busy` | 0 | R | 1 in BIAS", "| | | 7 | `busy` | 1 | R | 1 in BIAS", 2),
    ("| 0x9 | KDHI | 7:0 | `c_hi` | 0 | R | div count over 80 cycles with `fhi` = 1, last calibration |\n",
     "| 0x9 | KDHI | 7:0 | `c_hi` | 0 | R | div count over 80 cycles with `fhi` = 1, last calibration |\n"
     "| 0xA | SPARE | 7:0 | `x` | 0 | R | x |\n", 1),
])
def test_doc_change_fails(old, new, n):
    got = regmap.check_doc(RM, once(DOC, old, new))
    assert len(got) == n, got


def test_doc_garbled_raises():
    with pytest.raises(regmap.RegmapError):
        regmap.check_doc(RM, DOC.replace("## Register map", "## Registers"))
    with pytest.raises(regmap.RegmapError):
        regmap.check_doc(RM, once(DOC, "| 0x8 | KDLO | 7:0 |", "| 0x8 | KDLO | 7:0 | 1 |"))


# ---------------------------------------------------------------- the source against the texts
def test_a_field_missing_from_the_source_fails_everywhere():
    rm = copy.deepcopy(RM)
    ctrl = rm["register"][0]
    ctrl["field"] = [f for f in ctrl["field"] if f["name"] != "override"]
    assert any("in rtl/rotrak_regs.sv, not in docs/regmap.toml" in g
               for g in regmap.check_rtl(rm, REGS, CODES))
    assert any("in benches/logic/tb_rotrak.sv, not in docs/regmap.toml" in g
               for g in regmap.check_bench(rm, TB))
    assert any("in docs/registers.md, not in docs/regmap.toml" in g for g in regmap.check_doc(rm, DOC))


def test_source_consistency(tmp_path):
    bad = (ROOT / "docs" / "regmap.toml").read_text().replace('addr = 0x9', 'addr = 0x8')
    (tmp_path / "r.toml").write_text(bad)
    with pytest.raises(regmap.RegmapError):
        regmap.load(tmp_path / "r.toml")
    bad = (ROOT / "docs" / "regmap.toml").read_text().replace('bits = "6:5"', 'bits = "6:4"')
    (tmp_path / "r.toml").write_text(bad)
    with pytest.raises(regmap.RegmapError):
        regmap.load(tmp_path / "r.toml")
