# lpf: forcing only the integrating node settles slowly and leaks

**Seen** (signoff sim signoff/rotrak.toml filter --corner tt, 2026-12-18): with transmission gates
from the string's taps to iin only, a forced level (fhi from vctrl = 0.04 V) took 43 ns to come
within 1 %, near the 50 ns limit; and 211 pA leaked out of iin through the six off rvt gates.

**Cause.** iin itself settled in about 10 ns, but m, p and vctrl then followed through the
Sallen-Key's own step response (poles near 1.66e8 rad/s, about 35 ns to 1 %). The leak: with the
string off its taps sit at vss, so each off gate had the full v(iin) across it.

**Fix.** The taps go through their gates to a shared node x, which reaches iin, m and p through
gates that are on while any force input is high; while none is, a guard gate ties x to vctrl, so
the off gates into the filter see only the follower's offset. Result at tt: settling 10.2 ns, leak
37 pA, vctrl moves about 3 mV on release (charge injection of the main gate).
