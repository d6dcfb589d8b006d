# rc_cal off in the closed loop: its comparator decides between two equal inputs every cycle

**What failed.** In the CI run of 2026-12-19 on commit "Pending list for the corners stage"
(`.ci/run` on a clean clone), the closed-loop transistor run stopped with "Timestep too small ...
trouble with node cal_q" at tt, N = 16 (at 42.0 ns) and at ff, N = 16 and N = 24 (at 26.0 ns), so
those runs gave no figure. The deck holds rc_cal with cal_en = 0, as the logic leaves it after the
trim.

**Cause.** With en = 0 the replica node c rests charged at vdd and the threshold divider's foot
(NTF) is off, so vth rises to vdd too; the StrongARM latch is still clocked by every reference
edge (tail NCT, gate ref) and compares two equal inputs: each decision is metastable, and the
integration of that node's regeneration failed. (From circuits/rc_cal.sp's topology and the
failing node; the inner nodes were not saved in that run.)

**Fix.** The latch's tail is gated by en: NCT (gate ref) now sits over NCE (gate en,
nmos_slvt nfin=32), so with en = 0 the comparator does not evaluate (circuits/rc_cal.sp). First
tried by hand on the failing deck (that run's tt, N = 16 closed-loop deck with only this change,
ngspice, 2026-12-19): it reached 60 ns with no time-step failure, where the unchanged deck had
stopped at 42 ns. The filter bench's calibration with the gated tail (`signoff sim
signoff/rotrak.toml filter --corner C`, 2026-12-19) gives the same codes and pole errors as
before at the four corners (tt 12, 0.138 %; ss 2, 1.243 %; ss_cold 2, 0.957 %; ff 27, 0.821 %),
and the block's current with en = 0 and ref running fell from 1.65 to 0.068 uA at tt.
