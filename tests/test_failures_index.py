"""docs/failures/README.md, the index of the failure notes by block: every note in docs/failures/
is listed once, under a block heading, with its own title (the note's first line), and every
entry names a note that exists."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAIL = ROOT / "docs" / "failures"
INDEX = FAIL / "README.md"
ENTRY = re.compile(r"^- \[([\w.-]+\.md)\]\(([\w.-]+\.md)\): (.+)$")


def entries(text):
    """(block, file, link, title) for each entry line; every line starting '- ' must be one."""
    out, block = [], None
    for ln in text.splitlines():
        if ln.startswith("## "):
            block = ln[3:].strip()
        elif ln.startswith("- "):
            m = ENTRY.match(ln)
            assert m, f"index line not of the form '- [NOTE.md](NOTE.md): title': {ln!r}"
            out.append((block, m.group(1), m.group(2), m.group(3)))
    return out


def title(note):
    first = note.read_text().splitlines()[0]
    assert first.startswith("# "), f"{note.name}: the first line is not a '# ' title"
    return first[2:].strip()


def test_every_note_is_indexed_once_with_its_title():
    listed = entries(INDEX.read_text())
    assert listed, "the index lists no note"
    names = [e[1] for e in listed]
    dup = sorted({n for n in names if names.count(n) > 1})
    assert not dup, f"listed more than once: {dup}"
    notes = sorted(p.name for p in FAIL.glob("*.md") if p.name != "README.md")
    missing = sorted(set(notes) - set(names))
    assert not missing, f"notes not in docs/failures/README.md: {missing}"
    for block, name, link, text in listed:
        assert block, f"{name} is listed before any block heading"
        assert name == link, f"entry {name} links to {link}"
        assert (FAIL / name).is_file(), f"index entry {name} has no note"
        assert text == title(FAIL / name), f"{name}: the index gives {text!r}, the note {title(FAIL / name)!r}"


def test_parser_rejects_a_garbled_entry():
    bad = "## ring\n- ring-band-span.md: ring: bands\n"
    try:
        entries(bad)
    except AssertionError:
        return
    raise AssertionError("a garbled entry line was accepted")
