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

**Fix.** Not made in this stop (signoff/pending): gate the latch's tail with en (one series
device), so that the comparator does not evaluate while the block is off; then the figures of the
filter bench's calibration must be run again at the four corners. Tried once, not committed: that
run's tt, N = 16 closed-loop deck with rc_cal's tail split into NCT (gate ref) over a new NCE
(gate en, nmos_slvt nfin=32), run by hand to 60 ns (ngspice, the run's own header and netlist with
only that change, 2026-12-19): it reached 60 ns with no time-step failure, where the unchanged
deck had stopped at 42 ns. The calibration with the changed tail was not run.
