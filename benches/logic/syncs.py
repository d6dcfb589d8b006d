"""The logic bench's structural check (scenario synchronisers_in_netlist): every asynchronous input
and every clock-domain crossing of rotrak_ctrl passes its synchroniser before any logic, read on
the synthesised netlist (no simulation shows metastability).

    python benches/logic/syncs.py OUT_DIR      (from the project's root)

Runs Yosys (`read_slang rtl/*.sv --top rotrak_ctrl; synth -flatten -top rotrak_ctrl; write_json`)
and checks, on the flattened gate netlist:
  - ld_up, ld_dn, ld_cmp: input port -> flop on clk_ref's falling edge -> flop on its rising edge
    -> flop on its rising edge, the port and the first two flops' outputs each with that one load
    and nothing else (the falling-edge capture of rtl/rotrak_lockdet.sv, then its two-flop
    synchroniser);
  - cal_q: input port -> flop (rising) -> flop (rising), the port and the first flop's output each
    with that one load;
  - every flop whose data inputs (D, enable, synchronous reset) reach, through any logic, a flop
    clocked by the other clock (div against clk_ref), an asynchronous input or a clock port: it
    must be a first stage, its D wired straight to that one source (a flop's output), with no
    enable or synchronous reset, and its output only on the D of a flop of its own clock (rising
    edge). Crossings found are counted by direction (the div counter's gray value, div to
    clk_ref; the count enable, clk_ref to div); none in a direction is a miss;
  - clk_ref and div reach only clock pins, rst_n only asynchronous resets.
A flop is one of Yosys's internal flip-flop cells ($_DFF_*, $_DFFE_*, $_SDFF*_, $_DFFSR*_,
$_ALDFF*_); a latch ($_DLATCH*, $_SR_) anywhere is a miss.

Prints one line, `check synchronisers_in_netlist: pass|MISS, detail`, which run.sh hands to
benches/logic/check_cases.py beside the simulation's log (the check runs while the bench
simulates). Keeps the netlist and Yosys's log in OUT_DIR. Exits non-zero, printing no check line,
when the check cannot run: Yosys fails, its netlist cannot be read, or a port it names is missing.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ASYNC_IN = {"ld_up": "N", "ld_dn": "N", "ld_cmp": "N", "cal_q": "P"}   # port: capture edge
CLOCKS = ("clk_ref", "div")
RESET = "rst_n"
SEQ_PREFIX = ("$_DFF_", "$_DFFE_", "$_SDFF_", "$_SDFFE_", "$_SDFFCE_", "$_DFFSR_", "$_DFFSRE_",
              "$_ALDFF_", "$_ALDFFE_")
LATCH_PREFIX = ("$_DLATCH", "$_SR_")
PLAIN = re.compile(r"^\$_DFF_([PN])([PN][01])?_$")     # no enable, no synchronous reset


class CheckError(RuntimeError):
    """The check cannot run."""


def synth(out_dir, root="."):
    """The flattened netlist of rotrak_ctrl (the JSON module) from root/rtl/*.sv, kept in out_dir."""
    js = Path(out_dir).resolve() / "ctrl_synth.json"
    log = Path(out_dir).resolve() / "ctrl_synth.yosys.log"
    js.unlink(missing_ok=True)
    srcs = " ".join(sorted(str(p.relative_to(root)) for p in Path(root).glob("rtl/*.sv")))
    if not srcs:
        raise CheckError("no rtl/*.sv")
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        p = subprocess.run(["yosys", "-q", "-l", str(log), "-p",
                            f"read_slang {srcs} --top rotrak_ctrl; synth -flatten -top rotrak_ctrl; "
                            f"write_json {js}"],
                           capture_output=True, text=True, env=env, cwd=root, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise CheckError(f"yosys did not run: {e}") from None
    if p.returncode != 0 or not js.exists():
        raise CheckError(f"yosys failed (exit {p.returncode}, log {log})")
    try:
        return json.loads(js.read_text())["modules"]["rotrak_ctrl"]
    except (ValueError, KeyError) as e:
        raise CheckError(f"netlist not readable: {e}") from None


class Netlist:
    """Drivers and loads of each bit of a flattened Yosys JSON module."""

    def __init__(self, mod):
        self.ports = mod["ports"]
        self.cells = mod["cells"]
        self.driver = {}            # bit -> ("port", name) or (cell, pin)
        self.loads = {}             # bit -> [(cell, pin)], ("port", name) for output ports
        for name, p in self.ports.items():
            for b in p["bits"]:
                if p["direction"] == "input":
                    self.driver[b] = ("port", name)
                else:
                    self.loads.setdefault(b, []).append(("port", name))
        for cn, c in self.cells.items():
            for pin, bits in c["connections"].items():
                for b in bits:
                    if isinstance(b, str):      # a constant
                        continue
                    if c["port_directions"][pin] == "output":
                        self.driver[b] = (cn, pin)
                    else:
                        self.loads.setdefault(b, []).append((cn, pin))

    def port_bit(self, name):
        if name not in self.ports or len(self.ports[name]["bits"]) != 1:
            raise CheckError(f"port {name} missing or not one bit")
        return self.ports[name]["bits"][0]

    def is_seq(self, cn):
        return self.cells[cn]["type"].startswith(SEQ_PREFIX)

    def is_latch(self, cn):
        return self.cells[cn]["type"].startswith(LATCH_PREFIX)

    def async_pins(self, cn):
        t = self.cells[cn]["type"]
        if t.startswith(("$_DFFSR_", "$_DFFSRE_")):
            return {"S", "R"}
        if t.startswith(("$_ALDFF_", "$_ALDFFE_")):
            return {"L", "AD"}
        if t.startswith(("$_DFF_", "$_DFFE_")) and "R" in self.cells[cn]["connections"]:
            return {"R"}
        return set()

    def data_pins(self, cn):
        c = self.cells[cn]
        return [p for p, d in c["port_directions"].items()
                if d == "input" and p != "C" and p not in self.async_pins(cn)]

    def clock(self, cn):
        """(clock port name or None, polarity P/N) of a flop."""
        t = self.cells[cn]["type"]
        pol = t.split("_")[2][0]
        b = self.cells[cn]["connections"]["C"][0]
        d = self.driver.get(b)
        return (d[1] if d and d[0] == "port" else None), pol

    def q(self, cn):
        return self.cells[cn]["connections"]["Q"][0]

    def sources(self, bit, memo):
        """The flops (cell names) and input ports ("port:NAME") that reach bit through logic."""
        if isinstance(bit, str):
            return frozenset()
        if bit in memo:
            return memo[bit]
        memo[bit] = frozenset()             # a combinational loop ends here
        d = self.driver.get(bit)
        if d is None:
            out = frozenset()
        elif d[0] == "port":
            out = frozenset(["port:" + d[1]])
        elif self.is_seq(d[0]) or self.is_latch(d[0]):
            out = frozenset([d[0]])
        else:
            c = self.cells[d[0]]
            acc = set()
            for pin, bits in c["connections"].items():
                if c["port_directions"][pin] == "input":
                    for b in bits:
                        acc |= self.sources(b, memo)
            out = frozenset(acc)
        memo[bit] = out
        return out


def sole_flop_load(nl, bit, what, clock, pol, misses):
    """The flop whose D is bit's only load (plain, on clock/pol), or None with a miss noted."""
    ld = nl.loads.get(bit, [])
    if len(ld) != 1:
        misses.append(f"{what} has {len(ld)} loads (one, a flop's D, is due)")
        return None
    if ld[0][0] == "port" or ld[0][1] != "D" or not nl.is_seq(ld[0][0]):
        kind = "an output port" if ld[0][0] == "port" else f"pin {ld[0][1]} of a {nl.cells[ld[0][0]]['type']}"
        misses.append(f"{what} drives {kind}, not a flop's D")
        return None
    cn = ld[0][0]
    if not PLAIN.match(nl.cells[cn]["type"]):
        misses.append(f"{what} goes to a {nl.cells[cn]['type']} (enable or synchronous reset)")
        return None
    if nl.clock(cn) != (clock, pol):
        misses.append(f"{what} goes to a flop clocked by {nl.clock(cn)}, not ({clock}, {pol})")
        return None
    return cn


def check(nl):
    """(ok, detail, misses)."""
    misses = []
    for name in (*ASYNC_IN, *CLOCKS, RESET):
        nl.port_bit(name)                               # raises when missing
    for cn in nl.cells:
        if nl.is_latch(cn):
            misses.append(f"a latch ({nl.cells[cn]['type']})")
    # the asynchronous inputs, each through its chain
    firsts = set()
    for name, edge in ASYNC_IN.items():
        f1 = sole_flop_load(nl, nl.port_bit(name), f"port {name}", "clk_ref", edge, misses)
        if f1 is None:
            continue
        firsts.add(f1)
        f2 = sole_flop_load(nl, nl.q(f1), f"{name}'s first flop", "clk_ref", "P", misses)
        if f2 is not None and edge == "N":
            sole_flop_load(nl, nl.q(f2), f"{name}'s second flop", "clk_ref", "P", misses)
    # clocks and reset
    for name in CLOCKS:
        bad = [l for l in nl.loads.get(nl.port_bit(name), [])
               if l[0] == "port" or l[1] != "C" or not nl.is_seq(l[0])]
        if bad:
            misses.append(f"{name} reaches {len(bad)} pins that are not a flop's clock")
    bad = [l for l in nl.loads.get(nl.port_bit(RESET), [])
           if l[0] == "port" or l[1] not in nl.async_pins(l[0])]
    if bad:
        misses.append(f"{RESET} reaches {len(bad)} pins that are not an asynchronous reset")
    # every flop's data cone: a foreign source makes it a first stage of a crossing
    memo, crossings = {}, {}
    seqs = [cn for cn in nl.cells if nl.is_seq(cn)]
    n_clk = {c: sum(nl.clock(cn)[0] == c for cn in seqs) for c in CLOCKS}
    for cn in seqs:
        clk, _ = nl.clock(cn)
        if clk not in CLOCKS:
            misses.append(f"a flop clocked by no clock port ({nl.cells[cn]['type']})")
            continue
        src = set()
        for pin in nl.data_pins(cn):
            for b in nl.cells[cn]["connections"][pin]:
                src |= nl.sources(b, memo)
        foreign = set()
        for s in src:
            if s.startswith("port:"):
                if s[5:] in ASYNC_IN or s[5:] in CLOCKS or s[5:] == RESET:
                    foreign.add(s)
            elif nl.clock(s)[0] != clk:
                foreign.add(s)
        if not foreign:
            continue
        ports = {s for s in foreign if s.startswith("port:")}
        if ports:
            if cn not in firsts:
                misses.append(f"a flop on {clk} takes {sorted(p[5:] for p in ports)} through logic")
            continue
        (s,) = foreign if len(foreign) == 1 else (None,)
        if s is None or src != {s} or nl.data_pins(cn) != ["D"] or \
                nl.cells[cn]["connections"]["D"][0] != nl.q(s) or not PLAIN.match(nl.cells[cn]["type"]):
            misses.append(f"a flop on {clk} takes the {sorted(nl.clock(x)[0] for x in foreign)} "
                          f"domain through logic or an enable ({nl.cells[cn]['type']})")
            continue
        key = f"{nl.clock(s)[0]} to {clk}"
        if sole_flop_load(nl, nl.q(cn), f"a {key} first stage", clk, "P", misses) is not None:
            crossings[key] = crossings.get(key, 0) + 1
    for key in ("div to clk_ref", "clk_ref to div"):
        if key not in crossings:
            misses.append(f"no {key} crossing found")
    detail = (f"netlist of synth -flatten: {len(seqs)} flops ({n_clk['clk_ref']} on clk_ref, "
              f"{n_clk['div']} on div); ld_up ld_dn ld_cmp each port to falling-edge flop to flop "
              f"to flop, cal_q port to flop to flop, nothing else on the port or the first "
              f"flops; crossings through a first stage: "
              + ", ".join(f"{k} {v} bits" for k, v in sorted(crossings.items())))
    return not misses, detail, misses


def main(argv):
    if len(argv) != 2:
        print("usage: syncs.py OUT_DIR")
        return 2
    try:
        nl = Netlist(synth(Path(argv[1])))
        ok, detail, misses = check(nl)
    except CheckError as e:
        print(f"syncs: {e}")
        return 1
    if not ok:
        more = f"; and {len(misses) - 8} more" if len(misses) > 8 else ""
        detail = "MISSED: " + "; ".join(misses[:8]) + more + "; " + detail
    print(f"check synchronisers_in_netlist: {'pass' if ok else 'MISS'}, {detail}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
