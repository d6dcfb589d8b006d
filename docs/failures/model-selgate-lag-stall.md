# model: the select gate's output lag stalled the cold start at ff, N = 24

**What failed.** With the band search at flo (branch i38-flo; docs/failures/thermal-band-reach.md, attempt 1) the model's
cold start at ff, N = 24 starts band 10 about 11 % fast at the preset (fmid), so after the
release the ring waits about 440 ps for each reference edge with `sel` high. The model bench
(`signoff sim signoff/rotrak.toml model --corner ff --at ndiv=24`, a worktree of 3504cb0,
2026-12-23 18:47 UTC) stopped in its cold run: "Timestep too small; time = 3.59788e-06 ...
trouble with node nsel#implicit_equation_0" (instance Nsel, the select gate model), 8 ns after
the release, in the third injection's wait; the same deck with a 10 ps max step in place of
20 ps stopped at 3.59802 us.

**Cause.** model/selgate.va wrote each output lag as `tau ddt(p) = latch - p` with tau switching
between its rise and fall constants through a function of p itself. OpenVAF turns `tau(p) *
ddt(p)` into an implicit equation for ddt(p), whose Jacobian then carries the switch's slope; in
the long wait the latch and the output sit within a hair of each other, on the switch, and the
step collapsed there.

**Fix.** The same lag written explicitly, `ddt(p) = (latch - p) / tau`, with tau at least 1 fs
(model/selgate.va): the same equation wherever tau > 0, and 1 fs of lag where the bench's neutral
values set tau = 0. The same deck with the rewritten gate ran through the cold start to its end
(4.933 us; the lock flag at 3.822 us, 228 ns after the release; 2026-12-23 19:00 UTC). The gate's
fit (benches/lib/model_sel.py) fits the model's own constants, so it carries the change. The
model bench with it at ff (N = 16, 24 and without) and tt (N = 16) met every row it printed
(a worktree of 0603246 and 5c2b698, 2026-12-23 19:05 to 20:10 UTC); with the old form the
branch's run at tt, N = 16 (beside ten other runs) had not ended its cold run after the bench's
30 minutes, which was not looked into further.

**Seen again on main** (2026-12-24, the band search keeping a count of 85 at fmid, so the ring
starts 6 to 14 % fast at the preset): the model bench at tt, N = 16 stopped the same way,
"Timestep too small; time = 3.58203e-06 ... trouble with node nsel#implicit_equation_0", 4 ns
after the release (`signoff sim signoff/rotrak.toml model --corner tt,ss,ff --at ndiv=16`,
01:13 UTC, with selgate.va's old form). Main takes the explicit form of 0603246.
