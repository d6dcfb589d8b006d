# rotrak: benches, the main job and the tests.
#   make main   the closed loop at tt in both modes, the oscillator and filter benches; writes the
#               figures (build/signoff-main.txt) and copies the plots to docs/plots/
#   make test   the Python tests of the measurement code, then the whole sign-off run (all benches at
#               every corner the limits name); prints signoff/pending
SHELL := /bin/bash
VENV  := .venv
PY    := $(VENV)/bin/python
CFG   := signoff/rotrak.toml
JOBS  ?= $(shell nproc)

.PHONY: venv osc filter loop16 loop24 main pytest signoff test clean

$(PY): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $(PY)

venv: $(PY)

osc: $(PY)
	signoff sim $(CFG) osc --corner tt

filter: $(PY)
	signoff sim $(CFG) filter --corner tt

loop16: $(PY)
	signoff sim $(CFG) loop --corner tt --at ndiv=16

loop24: $(PY)
	signoff sim $(CFG) loop --corner tt --at ndiv=24

# The main job: every bench at tt (the closed loop in both modes among them), then the plots
# that the benches wrote in their run folders are copied to docs/plots.
RUN := build/signoff/rotrak-w0.15/spec
main: $(PY)
	mkdir -p build docs/plots
	signoff run $(CFG) -j $(JOBS) | tee build/signoff-main.txt
	cp $(RUN)/osc/tt/tuning_tt.png docs/plots/tuning_tt.png
	cp $(RUN)/loop/tt_ndiv_16/lock_16.png docs/plots/lock_16.png
	cp $(RUN)/loop/tt_ndiv_24/lock_24.png docs/plots/lock_24.png

pytest: $(PY)
	$(PY) -m pytest -q tests

signoff: $(PY)
	@echo "== signoff/pending (every figure not met yet, and every part not built yet)"; cat signoff/pending
	signoff run $(CFG) -j $(JOBS) | tee build/signoff-test.txt; test "$${PIPESTATUS[0]}" = 0
	@tail -n 1 build/signoff-test.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: pytest
	mkdir -p build
	$(MAKE) signoff

clean:
	rm -rf build
