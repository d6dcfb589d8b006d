# logic: div counter X in simulation when the reset has no edge

**Seen** (`sh benches/logic/run.sh`, the logic bench under Icarus 13, no corner, 2026-12-19,
first run): the first scenario (cold start, N = 16) ended in FAIL; the state trace
(`+trace`) showed every band-search count as X, so each trial band was X and the Kd check failed.
The second and later scenarios passed.

**Cause.** The bench held `rst_n` at 0 from t = 0 (a variable initialised to 0 gives no negedge).
The flops of `rotrak_divcnt` in the `div` domain reset on `negedge rst_n` or act on `posedge div`;
with the ring off (bias off) there is no `div` edge either, so they kept their initial X until
counting began, and every difference with them was X. In silicon a reset held low from power-up
resets them; this is a simulation effect, and it hits any event simulator (d_cosim with Icarus).

**Fix.** The bench starts `rst_n` at 1 and pulls it low in each scenario's reset (an edge).
docs/registers.md ("Notes for simulation and integration") asks every simulation of the logic to
pulse `rst_n` after t = 0. Rerun: all scenarios pass (`signoff sim signoff/rotrak.toml logic
--corner tt --out build/logic`, 2026-12-19).
