"""The loads that rotrak_ctrl's outputs drive and the cells that drive its inputs, read from the
core's netlist (circuits/rotrak_core.sp and the leaf cells it instantiates) for the flow's SDC.

    python flow/core_loads.py CIRCUITS_DIR LIBERTY_TT OUT_SDC

For each core input that the logic drives (the code and enable bits), the gate load is the sum of
nfin x (l / 20 nm) over every transistor whose gate lies on that net, down the hierarchy, times
the gate capacitance of one 20 nm fin, taken from the kit's Liberty as half of
INVxp33_ASAP7_75t_R's input pin capacitance (that inverter is one n fin and one p fin at 20 nm in
the kit's netlist); plus the wire load of each net segment at its doubled value, 0.30 fF (the
specification's section 2 sets 0.15 fF a net; the doubled-load rerun's 0.30 fF bounds both runs).
For each core output that the logic reads (div, ld_up, ld_dn, ld_cmp, cal_q) the driver is the
transistor pair whose drain is on that net in the leaf cell: its fins give the driving cell,
INVxp33 (1 fin each side) or INVx1 (3 fins). Writes set_load and set_driving_cell lines to
OUT_SDC (generated: its first line says so). A port that no device loads, a driver that is not
an inverter of 1 or 3 fins, or a Liberty without the cell fails (exit 1)."""
import gzip
import re
import sys
from pathlib import Path

WIRE_FF = 0.30          # fF a net segment: the doubled wire load (see above)
# logic port -> core port(s); the bit buses are the logic's vectors
OUTPUTS = {**{f"band[{i}]": f"b{i}" for i in range(5)}, **{f"icp[{i}]": f"c{i}" for i in range(6)},
           **{f"rtrim[{i}]": f"r{i}" for i in range(5)},
           "nsel": "nsel", "inj_en": "inj_en", "bias_en": "bias_en", "fmid": "fmid", "flo": "flo",
           "fhi": "fhi", "cal_en": "cal_en", "div_rstb": "rstb"}
# driving cells by the weaker side's fins of the core's output stage (the kit's netlist: INVxp33 is
# one fin a side, INVxp67 two, INVx1 three): the largest that does not drive harder than the core
DRIVERS = {1: "INVxp33_ASAP7_75t_R", 2: "INVxp67_ASAP7_75t_R", 3: "INVx1_ASAP7_75t_R"}
INPUTS = ("div", "ld_up", "ld_dn", "ld_cmp", "cal_q")


def read_subckts(folder):
    subs = {}
    for f in sorted(Path(folder).glob("*.sp")):
        lines, cur = [], None
        for raw in f.read_text().splitlines():
            s = raw.split("$")[0].rstrip()
            if not s or s.lstrip().startswith("*"):
                continue
            if s.startswith("+") and lines:
                lines[-1] += " " + s[1:]
            else:
                lines.append(s)
        for ln in lines:
            tok = ln.split()
            if tok[0].lower() == ".subckt":
                cur = tok[1]
                subs[cur] = {"ports": [t for t in tok[2:] if "=" not in t], "devs": [], "inst": []}
            elif tok[0].lower() == ".ends":
                cur = None
            elif cur and tok[0][0] in "Nn":
                kv = dict(t.split("=", 1) for t in tok if "=" in t)
                subs[cur]["devs"].append((tok[1:5], tok[5], float(kv.get("nfin", "1")),
                                          _len(kv.get("l", "20n"))))
            elif cur and tok[0][0] in "Xx":
                nodes = [t for t in tok[1:] if "=" not in t]
                subs[cur]["inst"].append((nodes[:-1], nodes[-1]))
    return subs


def _len(s):
    m = re.fullmatch(r"([\d.]+)\s*n", s.strip().lower())
    if not m:
        raise ValueError(f"length {s!r} not in nm")
    return float(m.group(1)) * 1e-9


def gate_fins(subs, cell, net):
    """(20 nm fin equivalents on gates, net segments) of `net` inside `cell`, down the hierarchy."""
    c = subs[cell]
    fins = sum(nf * l / 20e-9 for nodes, _, nf, l in c["devs"] if nodes[1] == net)
    segs = 1
    for nodes, sub in c["inst"]:
        if sub not in subs:
            raise ValueError(f"{cell}: instance of {sub}, which no file defines")
        for i, n in enumerate(nodes):
            if n == net:
                f, s = gate_fins(subs, sub, subs[sub]["ports"][i])
                fins += f
                segs += s
    return fins, segs


def driver(subs, cell, net):
    """The leaf cell and the fins of the n and p devices whose drain is on `net` (a port of the
    core) where it is made."""
    c = subs[cell]
    dr = [(m, nf) for nodes, m, nf, l in c["devs"] if nodes[0] == net or nodes[2] == net]
    for nodes, sub in c["inst"]:
        for i, n in enumerate(nodes):
            if n == net:
                got = driver(subs, sub, subs[sub]["ports"][i])
                if got:
                    return got
    if dr:
        n = sum(nf for m, nf in dr if m.startswith("nmos"))
        p = sum(nf for m, nf in dr if m.startswith("pmos"))
        return cell, n, p
    return None


def inv_cap(lib, cell):
    with gzip.open(lib, "rt") if str(lib).endswith(".gz") else open(lib) as f:
        text = f.read()
    i = text.find(f"cell ({cell})")
    j = text.find("pin (A)", i)
    m = re.search(r"\bcapacitance : ([\d.]+);", text[j:])
    if i < 0 or j < 0 or not m:
        raise ValueError(f"{lib}: no input capacitance of {cell}")
    return float(m.group(1))


def main(folder, lib, out):
    subs = read_subckts(folder)
    top = subs["rotrak_core"]
    cfin = inv_cap(lib, "INVxp33_ASAP7_75t_R") / 2
    lines = ["# generated by flow/core_loads.py from circuits/ and the kit's Liberty at each flow run; "
             "do not edit",
             f"# gate capacitance of one 20 nm fin {cfin:.4f} fF (INVxp33_ASAP7_75t_R's A / 2), "
             f"wire {WIRE_FF} fF a net segment"]
    for port, core in OUTPUTS.items():
        if core not in top["ports"]:
            raise ValueError(f"rotrak_core has no port {core}")
        fins, segs = gate_fins(subs, "rotrak_core", core)
        if fins <= 0:
            raise ValueError(f"core port {core}: no gate on it")
        load = fins * cfin + segs * WIRE_FF
        lines.append(f"set_load {load:.3f} [get_ports {{{port}}}] ;# {core}: {fins:g} fins, "
                     f"{segs} segments")
    for port in INPUTS:
        got = driver(subs, "rotrak_core", port)
        if not got:
            raise ValueError(f"core port {port}: no driver")
        cell, n, p = got
        weak = int(min(n, p))
        fits = [f for f in DRIVERS if f <= weak]
        if not fits:
            raise ValueError(f"{port}: driver in {cell} of {n} n / {p} p fins, no inverter cell")
        lib_cell = DRIVERS[max(fits)]
        lines.append(f"set_driving_cell -lib_cell {lib_cell} -pin Y [get_ports {port}] ;# "
                     f"{cell}: {n:g} + {p:g} fins")
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:4])
    except (ValueError, KeyError, OSError, TypeError) as e:
        print(f"core_loads: {e}", file=sys.stderr)
        sys.exit(1)
