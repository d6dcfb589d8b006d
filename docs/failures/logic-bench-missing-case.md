# logic bench: a scenario that stopped running lowered a count and failed nothing

**Seen** (reading benches/logic/run.sh and signoff/rotrak.toml, 2026-12-21): the bench printed
`cases = M`, the number of scenarios that reported, and the row logic_cases held it against a
floor of 10 while the bench runs 27; a scenario skipped by a changed condition or lost in an edit
lowered M to 26 with failures = 0 and the row still met. The specification (section 8, row
logic_cases) asks that a named scenario that does not run be a failure.

**Cause.** The bench counted what ran; nothing named what should run.

**Fix.** benches/logic/cases.txt lists the 27 scenario names; benches/logic/check_cases.py (run by
run.sh) makes the figures from the bench's lines against it: a listed scenario that did not run,
an extra run of one, or a run of an unlisted name each add one to `failures`; a log it cannot
judge (no counts line, a garbled or out-of-order scenario line, a counts line that disagrees with
the scenario lines) ends the bench with no figure. On a copy of the tree in which
start_without_enable no longer reports: `case -- start_without_enable: MISS, listed in
benches/logic/cases.txt and did not run`, failures = 1, cases = 26 (tests/test_logic_cases.py
runs it).
