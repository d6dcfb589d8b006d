# cpump: DAC current low with the code switches in the sinks' sources

- Symptom: first cut (code switch between each DAC sink's source and vss): code 63 gave 24.3 uA and
  code 40 15.9 uA at out = 0.40 V (design 31.5 and 20 uA), while code 1 gave 0.57 uA (design 0.5):
  the MSBs were about 0.8 x their design and the LSBs above it (tt, DC sweep of the pump on the
  bias block, 2026-12-18).
- Cause: the switch's on-resistance in the source degenerates the sink: at 10 uA a two-fin switch
  drops about 25 mV, which is taken off the sink's gate drive on a near-threshold device (about
  -20 %); the long, low-current LSB sinks see almost no drop.
- Fix: code switches in the sinks' drains (between sink and the pmos reference diode), so that
  their drop only lowers a drain voltage. Code 40 is now 21.1 uA (UP) at 0.40 V, tt.
