# hand-back bench: the window's slack was read at the pin, not at the mux's own reference refc

**Seen.** benches/handback.py measured the select window's slack (the reference edge after selm's
rise) from the core's pin `ref`; the mux's reference gate sees refc, refbuf's comparison branch,
two inverters later. The slack, slack_margin_ps and slow_slack_ps (and so slow_caught) were
therefore short by refbuf's delay.

**Fix.** The bench reads refc's rising edges and takes, for each pin edge, the one refc edge within
100 ps after it (handback.matched_edges: a missing, doubled or early edge fails the bench); the
slack is that edge less the one selm rise from half a reference period before it to half an
output period after it (the injection of that cycle, whether the reference comes before selm or
after). It prints refc_delay_ps (refc after the pin, in lock). e_k is still taken at the pin, as
the loop bench takes it. In the ss deck of 2026-12-22 (pfd-dn-arming-race.md) refc came 15.3 to
15.9 ps after the pin in lock and 14.3 ps in the slow cycle (the issue's "some 25 ps" was an
estimate).

**Premise checked.** In the slow cycle (the ring 1.3 % slow) the selm edge found is the one set by
that cycle's y rise: the edge table of that cycle (handback.txt) shows y's rise, selm's and sel's
rises after refc's edge, and an falling after y's fall.
