# hand-back: the mux's own select line, released once ref and fb are high (a level-safe, early hand-back)

**What failed.** With the doubled wire loads the spur at ss, N = 24 failed (-26.59 dBc in make
wire on 55ba5ed and 8a9376a, against -30; signoff/pending, wire-0.30-spur), and what was left
after the PFD at twice its width (attempt 1, branch spur) was the ring's first output period
after the injected edge, F (+4.07 ps in that loop run). F was the wait for the hand-back: the
select gate released `sel` once `ref` and `out` were high, and `sel` carried the mux's selb
inverter (7 fins), the PFD (8) and lock_sense (4) and their wires, so the mux handed back later
the heavier the loads, and the ring's next edge (`fb`'s fall through the mux's a-gate) waited
for it.

**Change** (circuits/sel_gate.sp; its comment gives the topology and sizes):
- a second output of the select gate, `selm`, drives the mux's select input (the ring's `sel`
  port) alone; `sel` stays the PFD's and lock_sense's window and is released on `ref` AND `out`
  as before (the lock sense samples up to about 70 ps after the reference edge, so its window
  cannot end early);
- `selm` rises with `sel`'s set (the same fast set xb and latch sb) and falls once `ref` and `fb`
  are both high in the window: h, precharged by P(sel), discharged by N(ref)-N(fb)-N(sel), and an
  OAI21 selm = NOT(hb OR (sb AND xb)). In lock `fb` rises before the reference and the fb keeper
  (circuits/ring.sp) holds it at the rail, so the mux hands back a few gates after the reference
  edge with both its inputs high (level-safe: no glitch whatever the timing), and `fb`'s fall
  after the injected `out` rise goes through the mux as in a free cycle. A ring so slow that `fb`
  has not risen by then leaves h high, and `selm` falls with `sel` as before. The objection to an
  early hand-back (docs/failures/handback-early-release-alternation.md: `fb`'s level carried
  each cycle's error into the next) predates the fb keeper;
- sel_gate's ports gain `fb selm` after `out` (docs/blocks.md); every deck that instantiates it
  (the core, the hand-back, mismatch, osc, model, noise and block decks) wires them; the
  hand-back bench's window (slack) is read on `selm`. 14 devices more (39 in the gate).
- The keepers were not changed: with this release F no longer depends on the release's timing
  (below), so their release (through 1-fin gates with three wire loads each) was left as it is.

**Hand-back bench** (`signoff sim benches/design.toml handback --corner ss --at ndiv=24 -D
wire_ff=0.30 --out build/hb-ss24-w30`, 2026-12-21 18:41 to 19:06 UTC, beside one loop run of this
branch and other work's simulations; 14 runs, 24.5 min; its slack read on `sel`, the run began
before the bench's window moved to `selm`): band 0, control 0.32352 V, e_k -0.002 ps; hand-back
pattern +0.27 ps at position 0, +0.02 at position 1, -0.04 to +0.01 ps for the rest (injected
period +0.00); settle 0.15 ps; spur at e = 0 -58.97 dBc; memory_small 0.020 (residual 0.05),
memory_20ps 0.021 (residual 0.004): the response to the 20 ps step -20.41, +0.42, -0.02, +0.02
ps. Edges of the last measured cycle (ps from the reference edge): free cycle out rise -87.8,
fb fall -56.4, y rise -40.2; injected cycle y fall +29.2 (through refbuf and the mux), out rise
+78.8, fb fall +110.5, y rise +126.6: out-to-fb 31.7 ps and fb-to-y 16.1 ps against 31.4 and
16.2 ps in the free cycle, so the first period is a free one. The same bench before the keepers
and this change gave F = +5.68 ps at ss, N = 24, 0.15 fF (docs/failures/pfd-zero-charge-point.md);
main with refbuf was not run on it.

The window: `sel` rose 21.4 ps before the reference in lock (y's free rise at -40.2 ps, sel 18.8
ps after it) and the slow control's cycle (the ring 1.3 % slow) was missed (the reference 44.6 ps
before sel). At ss, N = 24 the slow ring was missed before this change too (pending row
start-margin: slack -4.28 ps in the runs of 2026-12-20, before refbuf); how much of the smaller
slack comes from refbuf's delay on the reference (y falls 29.2 ps after the pin's edge) and how
much from this change was not measured (main's bench not run).

**Loop bench** (`signoff sim signoff/rotrak.toml loop --corner C --at ndiv=N [-D wire_ff=0.30]
--out build/loop-...`, on the branch of this attempt with a reference-pin check of its own
(the source's edges within 2 ps of the grid; main checks the source node itself and the pin's
delay behind it, benches/loop.py pin_delay, and that check replaced the branch's at the merge); two runs at a time beside other work's simulations, load
4 to 7 on 8 cores; main's figures from make wire on 55ba5ed / 8a9376a and the attempt of branch
spur, both before refbuf, as signoff/pending gives them; main with refbuf was not run on the branch; main's own run with refbuf, before this attempt, at
ss, N = 24, 0.30 fF (2026-12-21 19:30 to 20:08 UTC): spur -26.83 dBc, static phase 4.73 ps, F
3.18 ps; the pin lagged the grid by 0.64 ps at 0.15 fF and 0.81 ps at 0.30 fF in these runs):

| run (UTC, 2026-12-21) | spur (dBc) | static phase (ps) | F (ps) | injected period (ps) | locked | step_match | power |
|---|---|---|---|---|---|---|---|
| ss, N = 24, 0.30 fF (19:20 to 19:52) | -30.63 (main -26.59, PFD x2 -29.60) | 5.59 (3.77, 1.15) | +0.02 (+3.24, +4.07) | +5.15 (+4.20, +1.54) | 1 (in lock 58.1 ns after release) | 0.90 % | 0.299 mW |
| ss, N = 24, 0.15 fF (19:20 to 19:54) | -35.51 (main -34.11) | 3.59 (2.13) | +0.20 | +3.20 | 1 (58.1 ns) | 1.20 % | 0.300 mW |
| ff, N = 16, 0.15 fF (19:56 to 20:33) | -35.65 (main -36.47) | 4.01 (3.53) | +0.30 | +3.77 | 1 (58.1 ns) | 10.18 % (10.14 %) | 0.526 mW |
| ss_cold, N = 24, 0.30 fF (19:56 to 20:29) | -33.35 (main -29.28, PFD x2 -31.46) | 4.44 (3.27, 1.44) | +0.17 (+2.73, +3.42) | +3.91 (+3.07, +1.17) | 1 (66.1 ns) | 1.83 % | 0.293 mW |

Presets at ss band 0 (+7.10 %), pump code 31, trim 1 at 0.30 fF; band 1 (+5.59 %), code 32,
trim 2 at 0.15 fF; 130.1 k time points each, 27.5 and 28.5 min of closed loop, 3.7 and 3.9 min of
presets, no trap retry. ss_cold: band 1 (+3.51 %), code 29, trim 2; 131.7 k time points, 27.5
min, presets 4.3 min, no trap retry, static drift 0.84 ps (the loop still settling, pending row
loop-settling). ff, N = 16: band 22 (+3.22 %), code 25, trim 27; the closed run fell into the
kit's step trap at 5 ps (2.44 ns, node ref) and ran at its 4.0 ps retry to the end (156.5 k time
points, 32.4 min; trap_retries 2), so the trap did not fail this run. main's figures at ff, N = 16
and at 0.15 fF for ss are those of the README's CI run on a78f7f0 (before refbuf) where the pending
rows give none; the ss row's main figure at 0.15 fF is the pending row's (CI run on 8a9376a). The first period's excess is gone at both loads (+0.02 and +0.20 ps), and the
pattern is now the injected period alone: the spur follows the static phase e, which the early
hand-back does not move towards zero (the injected edge comes late by about the static phase, the
injected period long by as much). At 0.30 fF the spur meets -30 dBc by 0.6 dB; the static phase
(5.59 ps) misses the stretch row's 4 ps by more than main's 3.77 ps before refbuf; how much of
that rise is refbuf's and how much this change's was not measured.

**Split of F by block.** Tried with benches/blocks/handback_split.py (the hand-back bench's
injected run at the 0.30 fF run's band 0 and control 0.32352 V, each group's wire loads at 0.30 fF
in turn; `SPICE_USERINIT_DIR=build/hb-ss24-w30/spice .venv/bin/python benches/blocks/handback_split.py
--header H --cells C --ndiv 24 --band 0 --vctrl 0.32352 --dv-fast 0.019 --dv-slow 0.0084 --out
build/split-ss24 --groups all,lo,sel_gate,ring`, H and C from build/hb-ss24-w30, 2026-12-21 20:29 to
20:35 UTC): every load at 0.30 fF reproduced the bench (F +0.265 ps, e_k -0.001 ps); every load at
0.15 fF at that control ran the ring so much faster that it waited 301 ps for each reference
(e_k -301.4 ps), so a split at one held control is no measure of F for the groups that move the
ring's frequency, and the runs were stopped. Not done: a split with the control found again for
each group. F at the two loads from the loop bench itself: +0.20 ps (0.15 fF) and +0.02 ps
(0.30 fF) at ss, N = 24; +0.17 ps at ss_cold, N = 24, 0.30 fF.

**What is left.** F is gone at every corner-mode run, and the hand-back memory at ss, N = 24,
0.30 fF is 0.02; the spur now follows the static phase alone, 3.6 to 5.6 ps with the injected
edge late (the injected period long by about as much). The static phase is the PFD and pump's
zero-charge point against the paths' difference (docs/failures/pfd-wire-spur.md): with F near 0
the spur's best point is e = 0, and attempt 1's wider PFD (static phase 1.15 ps at ss, N = 24,
0.30 fF) together with this hand-back would be the next step to run. Not run: tt at N = 16 and 24,
the hand-back bench at 0.15 fF and at the other corners (its memory there), the select gate's
block bench (benches/blocks/sel_gate.sp, its new ports wired but the deck not run), the model's
select-gate parameters (model/selgate.va: unchanged), main's loop and hand-back bench with refbuf
(no baseline of main with refbuf in these figures).
