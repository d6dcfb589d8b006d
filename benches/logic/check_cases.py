"""The logic bench's figures from its run: checks the scenarios that ran against the named list.

    python benches/logic/check_cases.py benches/logic/cases.txt SIM_LOG [CHECK_LOG]

SIM_LOG is the output of tb_rotrak.sv: one line a scenario, `case NN name: pass|MISS, detail`
(NN = 1, 2, ... in the order they ran), and one counts line `tb counts: failures F, cases M`.
CHECK_LOG, when given, is the output of a check that runs beside the simulation (the structural
check benches/logic/syncs.py): lines `check name: pass|MISS, detail`, at least one, each a
scenario like the bench's, numbered on after them (other lines pass through).
The list (one name a line; `#` starts a comment) is what should run. Printed: the log's lines
(but the counts line), then one `case -- name: MISS, ...` line for each listed name that did not
run, ran more than once, or ran but is not listed, then the figures
    failures = (scenarios that printed MISS) + (listed, did not run) + (extra runs) + (not listed)
    cases = (listed scenarios that ran)
(specification, section 8, row logic_cases: a named scenario that does not run is a failure).

Exits 2, with no figure, when the input cannot be judged: the list or a log missing or empty, a
name listed twice, a line that starts like a scenario line but does not parse, scenario numbers
that are not 1, 2, ... in order, no counts line or more than one, a counts line that disagrees
with the scenario lines (a line lost or garbled), or a CHECK_LOG without a check line.
"""
import re
import sys

CASE = re.compile(r"^case (\d+) ([A-Za-z0-9_]+): (pass|MISS), ")
COUNTS = re.compile(r"^tb counts: failures (\d+), cases (\d+)$")
CHECK = re.compile(r"^check ([A-Za-z0-9_]+): (pass|MISS), (.*)$")


class CaseError(ValueError):
    """A list or a log that cannot be judged."""


def read_list(path):
    """The listed names, in order. Raises CaseError on a missing or empty list or a repeat."""
    try:
        text = open(path).read()
    except OSError as e:
        raise CaseError(f"no list of scenarios: {e}") from None
    names = []
    for ln in text.splitlines():
        w = ln.split("#", 1)[0].strip()
        if not w:
            continue
        if not re.fullmatch(r"[A-Za-z0-9_]+", w):
            raise CaseError(f"{path}: not a scenario name: {ln!r}")
        if w in names:
            raise CaseError(f"{path}: {w} listed twice")
        names.append(w)
    if not names:
        raise CaseError(f"{path}: no scenario listed")
    return names


def judge(names, log_lines, check_lines=None):
    """Returns (lines to print, failures, cases). Raises CaseError on a log that cannot be
    judged (module docstring)."""
    out, ran, misses, counts = [], [], 0, []
    for ln in log_lines:
        m = COUNTS.match(ln)
        if m:
            counts.append((int(m.group(1)), int(m.group(2))))
            continue
        if ln.startswith("case "):
            c = CASE.match(ln)
            if not c:
                raise CaseError(f"a scenario line that does not parse: {ln!r}")
            if int(c.group(1)) != len(ran) + 1:
                raise CaseError(f"scenario number {c.group(1)} where {len(ran) + 1} was due: {ln!r}")
            ran.append(c.group(2))
            misses += c.group(3) == "MISS"
        out.append(ln)
    if len(counts) != 1:
        raise CaseError(f"{len(counts)} counts lines in the log (one is due; none: the run stopped)")
    if counts[0] != (misses, len(ran)):
        raise CaseError(f"the counts line says failures {counts[0][0]}, cases {counts[0][1]}; the "
                        f"scenario lines say {misses} and {len(ran)}")
    if check_lines is not None:
        n_chk = 0
        for ln in check_lines:
            if not ln.startswith("check "):
                out.append(ln)
                continue
            c = CHECK.match(ln)
            if not c:
                raise CaseError(f"a check line that does not parse: {ln!r}")
            ran.append(c.group(1))
            misses += c.group(2) == "MISS"
            n_chk += 1
            out.append(f"case {len(ran)} {c.group(1)}: {c.group(2)}, {c.group(3)}")
        if n_chk == 0:
            raise CaseError("the check log holds no check line")
    extra = 0
    for n in names:
        k = ran.count(n)
        if k == 0:
            out.append(f"case -- {n}: MISS, listed in benches/logic/cases.txt and did not run")
            extra += 1
        elif k > 1:
            out.append(f"case -- {n}: MISS, ran {k} times")
            extra += k - 1
    for n in sorted(set(ran) - set(names)):
        out.append(f"case -- {n}: MISS, ran {ran.count(n)} times but is not in benches/logic/cases.txt")
        extra += ran.count(n)
    cases = sum(1 for n in names if n in ran)
    return out, misses + extra, cases


def read_log(path):
    try:
        lines = open(path, errors="replace").read().splitlines()
    except OSError as e:
        raise CaseError(f"no log: {e}") from None
    if not lines:
        raise CaseError(f"{path}: empty log")
    return lines


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: check_cases.py CASES_LIST SIM_LOG [CHECK_LOG]")
        return 2
    try:
        names = read_list(argv[1])
        lines = read_log(argv[2])
        checks = read_log(argv[3]) if len(argv) == 4 else None
        out, failures, cases = judge(names, lines, checks)
    except CaseError as e:
        print(f"logic bench: {e}")
        return 2
    for ln in out:
        print(ln)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
