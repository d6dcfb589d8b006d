# rotrak: benches, the main job and the tests.
#   make main   the closed loop at tt in both modes, the oscillator and filter benches; writes figures
#               (build/figures.txt) and the plots in docs/plots/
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

# The main job: every bench at tt, then the plots from the runs' own outputs.
main: $(PY)
	mkdir -p build docs/plots
	signoff run $(CFG) -j $(JOBS) | tee build/signoff-main.txt
	$(PY) benches/plots.py build/signoff/rotrak-w0.15 docs/plots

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
