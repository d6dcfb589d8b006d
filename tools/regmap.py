#!/usr/bin/env python3
"""rotrak's register map from its one source, docs/regmap.toml, and the checks of the texts that
state it by hand against that source.

    python3 tools/regmap.py check     every text against docs/regmap.toml; exit 1 on a difference
    python3 tools/regmap.py table     the register-map table (markdown) from docs/regmap.toml

The texts checked, each way (a register or field in one and not the other is a difference):
  - rtl/rotrak_regs.sv: the address localparams A_NAME; the read-back case items (prdata's
    concatenation gives each field's bits, the declared widths of its signals its width; a
    constant part must be 0 and covers the reserved and write-only bits); the write decode
    (`SIGNAL <= pwdata[N]` for RW and W fields, `acc_status && pwdata[N]) SIGNAL <= 1'b0` for
    W1C ones); the acceptance case (the registers that take writes); the reset branch's values;
  - rtl/rotrak_codes.sv: the stored codes' reset constants (*_RST);
  - benches/logic/tb_rotrak.sv: the address localparams, the CTRL bit constants C_*, and every
    reset read-back it compares ({48'h0, 8'hXX x 10}: the registers from 0x9 down to 0x0);
  - docs/registers.md: the table under "## Register map", every cell.
The parsers read the texts as they are written (one declaration form each); text they do not
recognise where they expect a construct is a difference too (RegmapError), never skipped.
"""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REGMAP = ROOT / "docs" / "regmap.toml"


class RegmapError(Exception):
    pass


# ------------------------------------------------------------------------------- the source
def bit_range(bits):
    """'4:0' -> (4, 0); '7' -> (7, 7)."""
    m = re.fullmatch(r"(\d+)(?::(\d+))?", bits)
    if not m:
        raise RegmapError(f"bits {bits!r}: not N or MSB:LSB")
    hi = int(m.group(1))
    lo = int(m.group(2)) if m.group(2) is not None else hi
    if not 7 >= hi >= lo >= 0:
        raise RegmapError(f"bits {bits!r}: outside 7..0 or reversed")
    return hi, lo


def load(path=REGMAP):
    """The map as a dict: 'register' (a list, each with name, addr and 'field' list) and
    'unmapped'. Checks its own consistency: unique names and addresses (0..15), fields within
    the byte and not overlapping, every key present."""
    d = tomllib.loads(Path(path).read_text())
    regs = d.get("register")
    if not regs or "unmapped" not in d:
        raise RegmapError(f"{path}: no [[register]] or no [unmapped]")
    names, addrs = set(), set()
    for r in regs:
        for k in ("name", "addr", "field"):
            if k not in r:
                raise RegmapError(f"{path}: register {r.get('name')!r} has no {k}")
        if r["name"] in names or r["addr"] in addrs or not 0 <= r["addr"] <= 15:
            raise RegmapError(f"{path}: register {r['name']}: name or address repeated or out of range")
        names.add(r["name"])
        addrs.add(r["addr"])
        used = 0
        for f in r["field"]:
            for k in ("name", "bits", "reset", "access", "meaning"):
                if k not in f:
                    raise RegmapError(f"{path}: {r['name']}.{f.get('name')} has no {k}")
            hi, lo = bit_range(f["bits"])
            mask = ((1 << (hi - lo + 1)) - 1) << lo
            if used & mask:
                raise RegmapError(f"{path}: {r['name']}.{f['name']} overlaps another field")
            if not 0 <= f["reset"] < (1 << (hi - lo + 1)):
                raise RegmapError(f"{path}: {r['name']}.{f['name']} reset {f['reset']} wider than its bits")
            used |= mask
    return d


def reserved(f):
    return f["name"] == "-"


def signal(f):
    return f.get("rtl", f["name"])


def register_reset(reg):
    """The byte a register reads after reset."""
    v = 0
    for f in reg["field"]:
        hi, lo = bit_range(f["bits"])
        if f["access"].startswith("R"):
            v |= f["reset"] << lo
    return v


def reset_text(v):
    return "0" if v == 0 else f"0x{v:X}"


def doc_table(rm):
    """The register-map table as docs/registers.md has it (markdown lines)."""
    out = ["| addr | name | bits | field | reset | access | meaning |",
           "|---|---|---|---|---|---|---|"]
    for r in rm["register"]:
        for i, f in enumerate(r["field"]):
            head = f"| 0x{r['addr']:X} | {r['name']} |" if i == 0 else "| | |"
            fld = "-" if reserved(f) else f"`{f['name']}`"
            out.append(f"{head} {f['bits']} | {fld} | {reset_text(f['reset'])} | "
                       f"{f['access']} | {f['meaning']} |")
    u = rm["unmapped"]
    out.append(f"| {u['addr']} | - | - | - | - | - | {u['meaning']} |")
    return out


def _rows_of(rm):
    """Every field as a tuple (addr, register, bits, field, reset, access, meaning)."""
    return [(r["addr"], r["name"], f["bits"], f["name"], f["reset"], f["access"], f["meaning"])
            for r in rm["register"] for f in r["field"]]


def _both_ways(what, a, b, name_a, name_b):
    out = [f"{what}: in {name_a}, not in {name_b}: {x}" for x in sorted(a - b, key=str)]
    out += [f"{what}: in {name_b}, not in {name_a}: {x}" for x in sorted(b - a, key=str)]
    return out


# ------------------------------------------------------------------------------- docs/registers.md
def parse_doc(md):
    """The rows of the table under '## Register map': (fields, unmapped), fields as _rows_of."""
    lines = md.splitlines()
    if "## Register map" not in lines:
        raise RegmapError("docs/registers.md: no '## Register map' heading")
    i = lines.index("## Register map") + 1
    while i < len(lines) and not lines[i].startswith("|"):
        i += 1
    if i + 2 > len(lines) or not lines[i].startswith("| addr | name | bits | field | reset"):
        raise RegmapError("docs/registers.md: the register map's table header is not where expected")
    rows, unmapped, cur = [], None, None
    for ln in lines[i + 2:]:
        if not ln.startswith("|"):
            break
        cells = [c.strip() for c in ln.strip()[1:-1].split("|")]
        if len(cells) != 7:
            raise RegmapError(f"docs/registers.md: register map row without 7 cells: {ln}")
        addr, name, bits, field, reset, access, meaning = cells
        if re.fullmatch(r"0x[0-9A-F]-0x[0-9A-F]", addr):
            unmapped = (addr, meaning)
            continue
        if addr:
            if not re.fullmatch(r"0x[0-9A-F]", addr) or not name:
                raise RegmapError(f"docs/registers.md: bad address or name: {ln}")
            cur = (int(addr, 16), name)
        elif name or cur is None:
            raise RegmapError(f"docs/registers.md: a field row without its register: {ln}")
        fm = re.fullmatch(r"`(\w+)`|-", field)
        if not fm or not re.fullmatch(r"[0-9]|0x[0-9A-F]+", reset):
            raise RegmapError(f"docs/registers.md: field or reset not recognised: {ln}")
        rows.append((cur[0], cur[1], bits, fm.group(1) or "-", int(reset, 0),
                     access, meaning))
    if unmapped is None:
        raise RegmapError("docs/registers.md: no unmapped-address row")
    return rows, unmapped


def check_doc(rm, md):
    rows, unmapped = parse_doc(md)
    out = _both_ways("docs/registers.md register map", set(_rows_of(rm)), set(rows),
                     "docs/regmap.toml", "docs/registers.md")
    if unmapped != (rm["unmapped"]["addr"], rm["unmapped"]["meaning"]):
        out.append(f"docs/registers.md unmapped row {unmapped} differs from docs/regmap.toml")
    return out


# ------------------------------------------------------------------------------- the RTL
def _const(tok):
    """A sized constant 3'b000 / 8'h00 / 5'd16 -> (width, value), else None."""
    m = re.fullmatch(r"(\d+)'([bdh])([0-9a-fA-F_]+)", tok)
    if not m:
        return None
    return int(m.group(1)), int(m.group(3).replace("_", ""), {"b": 2, "d": 10, "h": 16}[m.group(2)])


def parse_rtl(regs, codes):
    """What rtl/rotrak_regs.sv and rtl/rotrak_codes.sv say of the map:
    addr {A_NAME: n}; read {A_NAME: [(signal or None for a constant 0, hi, lo)]};
    write {signal: bit}; w1c {signal: bit}; writable {A_NAME}; reset {signal: value};
    code_reset {NAME_RST: value}."""
    addr = {m.group(1): int(m.group(2), 16) for m in re.finditer(
        r"localparam\s+logic\s*\[3:0\]\s*(A_\w+)\s*=\s*4'h([0-9A-Fa-f])\s*;", regs)}
    if not addr:
        raise RegmapError("rotrak_regs.sv: no address localparams (localparam logic [3:0] A_X = 4'hN;)")
    width = {}
    for m in re.finditer(r"(?:input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*[,)]", regs):
        width[m.group(3)] = (int(m.group(1)) - int(m.group(2)) + 1) if m.group(1) else 1
    for m in re.finditer(r"^\s*logic\s+([\w\s,]+);", regs, re.M):
        for n in m.group(1).split(","):
            width.setdefault(n.strip(), 1)
    body = regs.split("prdata = 8'h00;", 1)
    if len(body) != 2:
        raise RegmapError("rotrak_regs.sv: no read-back block (prdata = 8'h00;)")
    read = {}
    for m in re.finditer(r"(A_\w+)\s*:\s*prdata\s*=\s*(.+?);", body[1]):
        expr = m.group(2).strip()
        parts = [p.strip() for p in expr[1:-1].split(",")] if expr.startswith("{") else [expr]
        pos, items = 8, []
        for p in parts:
            c = _const(p)
            if c:
                if c[1] != 0:
                    raise RegmapError(f"rotrak_regs.sv: {m.group(1)} reads a constant {p} that is not 0")
                w, sig = c[0], None
            elif re.fullmatch(r"\w+", p) and p in width:
                w, sig = width[p], p
            else:
                raise RegmapError(f"rotrak_regs.sv: {m.group(1)} read item {p!r} not recognised")
            items.append((sig, pos - 1, pos - w))
            pos -= w
        if pos != 0:
            raise RegmapError(f"rotrak_regs.sv: {m.group(1)} reads {8 - pos} bits, not 8")
        read[m.group(1)] = items
    if not read:
        raise RegmapError("rotrak_regs.sv: no read-back case items (A_X: prdata = ...;)")
    write = {m.group(1): int(m.group(2)) for m in re.finditer(r"(\w+)\s*<=\s*pwdata\[(\d+)\]", regs)}
    w1c = {m.group(2): int(m.group(1)) for m in re.finditer(
        r"acc_status\s*&&\s*pwdata\[(\d+)\]\)\s*(\w+)\s*<=\s*1'b0", regs)}
    writable = set(re.findall(r"(A_\w+)\s*:\s*acc_\w+\s*=", regs))
    rb = re.search(r"if\s*\(!rst_n\)\s*begin(.*?)end\s+else\s+begin", regs, re.S)
    if not rb:
        raise RegmapError("rotrak_regs.sv: no reset branch (if (!rst_n) begin ... end else begin)")
    reset = {}
    for m in re.finditer(r"(\w+)\s*<=\s*([^;]+);", rb.group(1)):
        c = _const(m.group(2).strip())
        if c is None and m.group(2).strip() != "'0":
            raise RegmapError(f"rotrak_regs.sv: reset value {m.group(2)!r} not recognised")
        reset[m.group(1)] = c[1] if c else 0
    code_reset = {m.group(1): _const(m.group(2))[1] for m in re.finditer(
        r"localparam\s+logic\s*\[\d+:\d+\]\s*(\w+_RST)\s*=\s*(\d+'[bdh][0-9a-fA-F]+)\s*;", codes)}
    if not code_reset:
        raise RegmapError("rotrak_codes.sv: no reset constants (localparam logic [N:0] X_RST = ...;)")
    return dict(addr=addr, read=read, write=write, w1c=w1c, writable=writable, reset=reset,
                code_reset=code_reset)


def check_rtl(rm, regs, codes):
    p = parse_rtl(regs, codes)
    out = _both_ways("RTL addresses", {(f"A_{r['name']}", r["addr"]) for r in rm["register"]},
                     set(p["addr"].items()), "docs/regmap.toml", "rtl/rotrak_regs.sv")
    # read-back: every readable named field at its bits; constant zeros exactly at the rest
    want_read, want_zero, got_read, got_zero = set(), set(), set(), set()
    for r in rm["register"]:
        a = f"A_{r['name']}"
        for f in r["field"]:
            hi, lo = bit_range(f["bits"])
            if f["access"].startswith("R") and not reserved(f):
                want_read.add((a, signal(f), hi, lo))
            else:
                want_zero.update((a, b) for b in range(lo, hi + 1))
        covered = {b for f in r["field"] for b in range(bit_range(f["bits"])[1], bit_range(f["bits"])[0] + 1)}
        want_zero.update((a, b) for b in range(8) if b not in covered)
    for a, items in p["read"].items():
        for sig, hi, lo in items:
            if sig is None:
                got_zero.update((a, b) for b in range(lo, hi + 1))
            else:
                got_read.add((a, sig, hi, lo))
    out += _both_ways("RTL read-back fields", want_read, got_read, "docs/regmap.toml", "rtl/rotrak_regs.sv")
    out += _both_ways("RTL read-back zero bits", want_zero, got_zero, "docs/regmap.toml", "rtl/rotrak_regs.sv")
    # writes: RW and W fields one bit each through pwdata[N], W1C fields through the clear decode
    want_w, want_c, want_acc = set(), set(), set()
    for r in rm["register"]:
        for f in r["field"]:
            acc = f["access"]
            if "W" in acc:
                want_acc.add(f"A_{r['name']}")
            if acc in ("RW", "W"):
                want_w.add((signal(f), bit_range(f["bits"])[1]))
            elif acc == "R/W1C":
                want_c.add((signal(f), bit_range(f["bits"])[1]))
    out += _both_ways("RTL field writes (SIGNAL <= pwdata[N])", want_w, set(p["write"].items()),
                      "docs/regmap.toml", "rtl/rotrak_regs.sv")
    out += _both_ways("RTL write-1-to-clear bits", want_c, set(p["w1c"].items()),
                      "docs/regmap.toml", "rtl/rotrak_regs.sv")
    out += _both_ways("RTL registers that take writes", want_acc, p["writable"],
                      "docs/regmap.toml", "rtl/rotrak_regs.sv")
    # resets stated by these two files (the status inputs' come from other blocks: the bench's
    # reset read-back checks them)
    for r in rm["register"]:
        for f in r["field"]:
            if "rtl_reset" in f:
                v = p["code_reset"].get(f["rtl_reset"])
                if v != f["reset"]:
                    out.append(f"RTL reset: {r['name']}.{f['name']} is {f['reset']} in docs/regmap.toml, "
                               f"{f['rtl_reset']} = {v} in rtl/rotrak_codes.sv")
            elif signal(f) in p["reset"] and p["reset"][signal(f)] != f["reset"]:
                out.append(f"RTL reset: {r['name']}.{f['name']} is {f['reset']} in docs/regmap.toml, "
                           f"{p['reset'][signal(f)]} in rtl/rotrak_regs.sv")
    return out


# ------------------------------------------------------------------------------- the logic bench
def parse_bench(tb):
    """addr {A_NAME: n}; masks {C_NAME: value}; resets [[byte at 0x9, ..., byte at 0x0], ...]."""
    m = re.search(r"localparam\s+logic\s*\[3:0\]\s*(A_\w+\s*=\s*4'h[0-9A-Fa-f][^;]*);", tb, re.S)
    if not m:
        raise RegmapError("tb_rotrak.sv: no address localparams (localparam logic [3:0] A_X = 4'hN, ...;)")
    addr = {a: int(v, 16) for a, v in re.findall(r"(A_\w+)\s*=\s*4'h([0-9A-Fa-f])", m.group(1))}
    m = re.search(r"localparam\s+logic\s*\[7:0\]\s*(C_\w+\s*=\s*8'h[0-9A-Fa-f]+[^;]*);", tb, re.S)
    if not m:
        raise RegmapError("tb_rotrak.sv: no CTRL bit constants (localparam logic [7:0] C_X = 8'hNN, ...;)")
    masks = {c: int(v, 16) for c, v in re.findall(r"(C_\w+)\s*=\s*8'h([0-9A-Fa-f]+)", m.group(1))}
    resets = []
    for m in re.finditer(r"==\s*\{48'h0\s*,([^}]*)\}", tb):
        items = [i.strip() for i in m.group(1).split(",")]
        if not all(re.fullmatch(r"8'h[0-9A-Fa-f]{2}", i) for i in items):
            raise RegmapError(f"tb_rotrak.sv: reset read-back item not recognised: {m.group(0)}")
        resets.append([int(i[3:], 16) for i in items])
    if not resets:
        raise RegmapError("tb_rotrak.sv: no reset read-back ({48'h0, 8'hNN, ...})")
    return dict(addr=addr, masks=masks, resets=resets)


def check_bench(rm, tb):
    p = parse_bench(tb)
    out = _both_ways("bench addresses", {(f"A_{r['name']}", r["addr"]) for r in rm["register"]},
                     set(p["addr"].items()), "docs/regmap.toml", "benches/logic/tb_rotrak.sv")
    ctrl = next((r for r in rm["register"] if r["name"] == "CTRL"), None)
    if ctrl is None:
        raise RegmapError("docs/regmap.toml: no CTRL register")
    want = set()
    for f in ctrl["field"]:
        if reserved(f):
            continue
        if "tb" not in f:
            out.append(f"bench CTRL constants: CTRL.{f['name']} has no tb key in docs/regmap.toml")
            continue
        hi, lo = bit_range(f["bits"])
        want.add((f["tb"], ((1 << (hi - lo + 1)) - 1) << lo))
    out += _both_ways("bench CTRL bit constants", want, set(p["masks"].items()),
                      "docs/regmap.toml", "benches/logic/tb_rotrak.sv")
    # the bench's read-back is {48'h0 (0xF..0xA), 8'hXX at 0x9, ..., 8'hXX at 0x0}
    byaddr = {r["addr"]: register_reset(r) for r in rm["register"]}
    if sorted(byaddr) != list(range(10)):
        out.append("bench reset read-back: the map is not registers 0x0..0x9 with 0xA-0xF unmapped")
    want_bytes = [byaddr.get(a) for a in range(9, -1, -1)]
    for n, got in enumerate(p["resets"]):
        if got != want_bytes:
            out.append(f"bench reset read-back {n + 1}: {['%02X' % b for b in got]} (0x9 .. 0x0) "
                       f"against {['%02X' % b for b in want_bytes if b is not None]} from docs/regmap.toml")
    return out


# ------------------------------------------------------------------------------- all of them
def check_all(root=ROOT):
    root = Path(root)
    rm = load(root / "docs" / "regmap.toml")
    return (check_rtl(rm, (root / "rtl" / "rotrak_regs.sv").read_text(),
                      (root / "rtl" / "rotrak_codes.sv").read_text())
            + check_bench(rm, (root / "benches" / "logic" / "tb_rotrak.sv").read_text())
            + check_doc(rm, (root / "docs" / "registers.md").read_text()))


def main(argv):
    if argv == ["check"]:
        problems = check_all()
        for p in problems:
            print(p)
        print(f"regmap: {len(problems)} differences")
        return 1 if problems else 0
    if argv == ["table"]:
        print("\n".join(doc_table(load())))
        return 0
    raise SystemExit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
