# cap_bank: rvt switches hide a large bank at SS

**Seen.** Design runs of the re-centred bank (unit 3.2 fF, switches of 2, 4, 8, 16, 32 fins; a
scratch ring-only deck with stand-in loads of 1.2 fF on out and 0.6 fF on fb, not kept in the
project; trap, 2 ps max step; 2026-12-19): at SS 0.665 V 0 C (R x1.15, C x1.10), vctrl at 4/7 of
vdd, code 31 ran at 4.14 GHz with rvt transmission gates and at 1.43 GHz with slvt ones (code 0:
7.30 GHz either way); at FF 0.735 V 0 C code 31 ran at 5.15 and 3.45 GHz.

**Cause.** At 0.665 V an rvt gate has little overdrive, so a switch of a few kilohms in series with
tens of fF has an RC comparable with the stage delay: the capacitor lags the node and counts only in
part, least at the slow corner. A capacitor that lags the node also carries the memory of
docs/failures/cap-bank-nmos-memory.md (its charge depends on how long the node sat).

**Fix.** slvt transmission gates (2 fins a 3 fF unit): the RC is a few ps and the whole capacitor
counts at every corner.
