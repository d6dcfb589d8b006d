# bias: start-up slowed by the output hold capacitors

- Symptom: with 200 fF on vbn (to vss) and on vbp (to vdd), the mirror current reached its final
  value within 2 % only 15.7 ns after the start of a 5 ns supply ramp and 12.8 ns after en rose
  (benches/blocks/bias.sp, tt, 2026-12-18), against a 20 ns budget with no margin for the corners.
- Cause: the core itself starts within about 0.5 ns of en (probed on ng/pg); the outputs are then
  slewed by the 10 uA copies into the output diodes: 0.44 V x 200 fF / 10 uA = 8.8 ns.
- Fix: 50 fF each. Start-up is now 6.2 ns (ramp) and 3.2 ns (en) at tt, 6.9/3.8 ns at ss,
  5.4/2.5 ns at ff.
