# cpump: UP current falls near the top of the control range

- Symptom: UP/DN ratio at out = 0.55 V down to 0.89 (codes 16..63, tt) in the first cut
  (pmos_lvt nfin=16 current source, 8-fin switch); with l = 60n, 80n and 120n it did not improve
  (0.87 to 0.91 at code 40). At ss (vdd 0.665 V) the ratio at 0.55 V reaches 0.82 (code 63).
- Cause: only vdd - 0.55 V (0.15 V at tt, 0.115 V at ss) is left for the UP switch and source;
  the near-threshold source runs out of saturation, while DN's current still rises with out.
- Fix (partial): wider pmos source and switch (24 and 12 fins), and the copy device Npc 41n long
  (1.5 % less DN) to centre the ratio over the range: 0.911..0.926 at 0.55 V and 1.07..1.10 at
  0.25 V, 0.99..1.03 at 0.40 V (codes 16..63, tt). Open at ss: 18 % at 0.55 V. A replica branch with
  an amplifier holding the copy's drain at out would remove it, at about 6 to 10 more devices and a
  rail-to-rail input problem at 0.7 V.
