# Loop model: the model mux on selm handed the injection back in the middle of its edge

**Seen.** With selgate.va's selm output (benches/lib/model_sel.py) wired to osc.va's mux, as the
core wires the transistor mux (circuits/rotrak_core.sp), the model ring's calibration failed its
premise: "model kick run: the mux's select low at the injected y fall (1.3232 ns)"
(tests/test_model_ring.py's model run, `.venv/bin/python -m pytest tests/test_model_ring.py`,
2026-12-22, about 17:35 UTC).

**Cause.** osc.va's three stages are equal, so its y falls 27 to 42 ps after ref (the
transistor mux's y falls about 10 ps after refc); selm falls once ref and fb are high, after its
measured release lag (trelm, about 18 ps to mid-supply at tt): in the model that is before y's
fall, and the mux went back to fb in the middle of the injected edge, with its gref speed-up.
In the transistor the edge is done before selm falls, so selm and sel give it the same edge.

**Fix.** The model mux takes sel, as before (benches/lib/model_deck.py, analog_part, and
model_ring's decks); selgate.va keeps selm, measured and solved. The early hand-back's part in
the next period is in the measured memory (osc.va mem), which the transistor ring's kick run
measures with the real selm on its mux.
