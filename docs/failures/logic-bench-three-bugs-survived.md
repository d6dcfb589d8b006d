# logic bench: three of sixteen planted bugs survived

**Seen** (issue "A pump that matches, lock sensing that holds by construction, and benches that
run wherever the specification reaches", finding on the logic bench): of sixteen bugs planted in
copies of rtl/, three left the bench at failures = 0: no synchronisers on `ld_up`, `ld_dn` and
`ld_cmp`; a loss counter that never leaks; a manual code write that leaves its valid bit set.

**Cause.** No scenario reached them. A simulation cannot show a missing synchroniser (no
metastability in an event simulator, and the inputs changed 150 ps after an ideal edge). The loss
scenarios made either a few bad cycles (which a counter without a leak also forgives) or a bad
share far above the criterion's one in five. The override scenario wrote codes from reset, where
the valid bits were 0 already.

**Fix.** Three scenarios and a structural check ("Logic bench", section "Scenarios"):
loss_of_lock_one_bad_cycle_in_six (600 cycles at one bad in six must hold lock),
manual_code_write_clears_valid (each code register written in RUN after both modes were
calibrated: its mode's valid bit must read 0; and a use_stored mode change must then search), and
synchronisers_in_netlist (benches/logic/syncs.py on Yosys's synthesised netlist: each asynchronous
input port goes straight to a flop and on through its synchroniser with nothing else on the first
flops, every clock crossing through a first stage). Each of the three bugs is a patch in
tests/cases/logic_bugs/, applied to a copy by tests/test_logic_bugs.py, which expects failures > 0
and the MISS of its scenario; on 2026-12-22 (tree at cdd377a) each was caught.
