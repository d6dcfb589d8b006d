# lock_sense: the PFD's reference delay moved both thresholds off the lock point

**What failed.** The PFD takes ref through two slvt inverters before its UP cell (pfd.sp,
docs/failures/pfd-zero-charge-point.md), so up comes a gate pair later against dn at every input
time difference. lock_sense compares the PFD's own up and dn edges, so both of its thresholds
moved by about +6.7 ps. The block bench (benches/blocks/lock_sense.sp: the real PFD in front,
ideal 10 ps edges, thresholds as the fb-minus-ref time at which a flag flips; 2026-12-20) read
+15.23 / -3.59 ps at tt, +22.50 / -3.75 at ss, +18.83 / -4.30 at ss_cold and +11.33 / -3.44 at ff,
against the design value of +-10 ps. At ss with the doubled wire load (0.30 fF) the bench failed:
ld_dn read 1 from -40 to 0 ps.

The same offset shows at the loop's own operating point. On the mismatch bench's nominal slice
at tt (benches/blocks/static_slice.py at the bench's presets, band 6, control 0.3812 V, pump code
30, `--scan 6,12,18`, 2026-12-20), with fb moved from the zero-charge point, where e is the
injected edge's error at clk_out:

| fb from the lock point | e | ld_up | ld_dn |
|---|---|---|---|
| -17.8 ps | -18.2 ps | 0 | 1 |
| -11.8 ps | -11.9 ps | 0 | 1 |
| -5.8 ps | -5.4 ps | 0 | 1 |
| +6.2 ps | +8.0 ps | 0 | 0 |
| +12.2 ps | +15.3 ps | 0 | 0 |
| +18.2 ps | +23.4 ps | 1 | 0 |

So ld_dn was set with errors of 5 ps, and ld_up clear with errors of 15 ps: the logic's lock flag
could be claimed outside the specification's +-10 ps window on one side and refused inside it on
the other.

**Fix** (circuits/lock_sense.sp): dn goes through a copy of the PFD's reference delay (two slvt
inverters, PMOS 1 + NMOS 2 fins, then 1 + 1) before both of its uses in lock_sense (the UP flop's
sample of "dn seen" and the DN channel's clock). Delaying dn by the delay that up carries moves
both thresholds back by it, and the copy tracks the PFD's delay over the corners.

**After the fix** (the block bench, `cd F && cp HEADER header.sp && ngspice -b
benches/blocks/lock_sense.sp`, HEADER the corner's header from a signoff run at N = 24,
2026-12-20; tt, ss and ss with 0.30 fF with the PFD before its delay was resized, the rest with
the resized delay, pfd-delay-mismatch.md; its delay is the same by design):

| corner | ld_up above (sticky) | ld_dn below (sticky) | flags change after the reference edge | before the fix |
|---|---|---|---|---|
| tt | +9.22 ps (0.47) | -9.84 ps (0.78) | 79 to 88 ps | +15.23 / -3.59 ps |
| ss | +14.30 ps (1.56) | -12.27 ps (1.88) | 107 to 116 ps | +22.50 / -3.75 ps |
| ss, cwire 0.30 fF | +12.03 ps (5.47) | -11.64 ps (4.38) | 136 to 211 ps | bench failed (ld_dn 1 from -40 to 0 ps) |
| ff | +6.95 ps (0.31) | -7.89 ps (0.31) | 64 to 76 ps | +11.33 / -3.44 ps |
| ss_cold | +12.89 ps (1.25) | -10.55 ps (1.25) | 99 to 104 ps | +18.83 / -4.30 ps |

Every run held both flags through 4 ns with sel low and changed them at the next injection
(hold_ok = 1). The thresholds now sit on the PFD with its delay (the centre within 1.2 ps of zero
at every corner run). What is left is tau's spread over the corners, a gate delay: about +-7.4 ps
at ff to +-13.3 ps at ss, against the aim of about +-10 ps. At ss with 0.30 fF ld_dn fell 211 ps
after the reference edge in the hold run, past the 200 ps that the interface asks for, and the
flags' stickiness grew to 4.4 to 5.5 ps. Not run: tt with 0.30 fF, ss_cold and ff with 0.30 fF,
and the slice's flag scan with the fix (the mismatch bench's slice at the loop's operating point,
in terms of the injected edge's error e).
