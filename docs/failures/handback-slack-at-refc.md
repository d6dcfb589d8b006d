# hand-back bench: the window's slack was read at the pin, not at the mux's own reference refc

**On main**: this bench change (the slack at refc, the DN cell's arming and xb's hold measured) came to main on 2026-12-22 from branch i23-pfdsel without that branch's circuit changes, so on main the bench measures main's PFD and select gate (docs/failures/issue23-main-cut.md).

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

## Runs of the final design (2026-12-22, beside about six other sessions' runs)

- Hand-back bench, `signoff sim benches/design.toml handback --corner ss --at ndiv=24 -D
  wire_ff=0.30 --out build/hb-ss-0.30` (commit a707cc6's circuits and bench, 08:45 to 09:20 UTC;
  a first start at 08:09 was cut by the bench's 30-minute time-out in its last kick run, which is
  why benches/design.toml now gives it 60): e_ps +0.004, memory_small 0.016, memory_20ps 0.024,
  F (handback_first_ps) +0.228 ps, spur (tiled) -63.6 dBc; slack at refc in lock 34.9 ps (refc
  17.0 ps after the pin), slack_margin_ps -15.0; the slow cycle's slack at refc -31.8 ps, missed
  (slow_caught 0). The slow cycle's edges (ps from the pin's edge): refc +15.1, y rises +26.0,
  selm +47.0, sel +46.5, y falls +70.7, an falls +95.4, xb rises +120.4: the selm edge is the one
  that this cycle's y rise set, after refc's edge, so the premise holds. The DN cell: v(da) 0 V at
  sel's rise in lock and in the slow cycle, fi below Vt 1.2 ps after sel, dbi's droop 1.3 mV in
  lock and 1.7 mV in the slow cycle. The same row before this change (0457ba5, the slack at the
  pin; signoff/pending, start-margin and injection-handback): slack 18.9 ps, slow slack -45.6 ps,
  memory 0.130 / 0.022. Read at the pin, this run's slack is 34.9 - 17.0 = 17.9 ps.
- The short bench (benches/blocks/pfd_sel_timing.py: one injected run at the control where the
  free ring runs at the target, so e_ps is not zero; `signoff sim benches/design.toml
  pfd_sel_timing --corner C --at ndiv=24 [-D wire_ff=0.30] --out build/pst-C-W`): see the table in
  pfd-dn-arming-race.md.
