# logic bench: a pump constant 9 % off passed every scenario

**Seen** (`sh benches/logic/run.sh` on a copy of rtl/ and benches/logic/ with `PUMP_KX` = 47742,
43800 x 1.09, in rtl/rotrak_seq.sv; logic bench, no corner, 2026-12-21): failures = 0, cases =
27. The cold starts' pump codes moved from 22-24 to 24-27; the S = 4 and 6 /V codes (9 and 6) did
not move.

**Cause.** The bench's only pump-code check was the window around the code that the loop design
asks for, from the stand-in's tuning: its width comes from the counts' quantisation (each count
within 1 of the real one) and spans about -17 % to +28 % at the cold starts and -10 % to +10 % at
S = 4 /V. A constant error smaller than that stays inside it in every scenario.

**Fix.** check_cal (benches/logic/tb_rotrak.sv, icp_from_counts) also works the rule of
docs/registers.md ("Calibration steps") in real numbers from the whole counts that the logic read
and its trim, with the design's constant (0.9505 x 640 x 72 = 43799) in place of KX, and asks for
the code within 0.5 + 0.001 x of it. On the same copies: KX x 1.09 failures = 10, KX x 0.92 11,
KX x 1.02 7, x 0.98 4; the tree as it is: failures = 0 (benches/logic/README.md, "The pump
constant").
