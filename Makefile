# rotrak: benches, the main job and the tests.
#   make main   the whole sign-off run at every corner (signoff/rotrak.toml); writes the figures
#               (build/signoff-main.txt) and copies the plots to docs/plots/; fails when signoff
#               fails (SIGNOFF FAIL or ERROR)
#   make wire   the same at the doubled wire load (0.30 fF), build/signoff-wire.txt; not in CI
#   make thermal  codes calibrated at one end of 0 to 105 C, the loop run at the other (design rows
#               temp_hold, temp_hold_freq), build/signoff-thermal.txt; not in CI
#   make moves  docs/wire-load-moves.md from the last 0.15 fF run (make test or make main) and make wire
#   make test   the Python tests of the measurement code, then the whole sign-off run (all benches at
#               every corner the limits name); prints signoff/pending
#   make flow   the logic's flow bench alone (flow/run.sh through signoff)
#   make plots  the last 0.15 fF run's plots to docs/plots/ (make main does it too)
#   make layout-png  docs/plots/flow_layout.png, the routed block drawn from the last run's flow
#               folder (tools/draw_layout.py through $PYTHON_EXE's klayout module)
#   make flow-drc  the kit's KLayout rule deck (ORFS's make drc) on the last run's routed GDS;
#               recorded, not in CI (docs/failures/flow-klayout-drc-cost.md)
SHELL := /bin/bash
VENV  := .venv
PY    := $(VENV)/bin/python
CFG   := signoff/rotrak.toml
JOBS  ?= $(shell nproc)

.PHONY: venv osc filter loop16 loop24 model16 model24 logic flow plots layout-png flow-drc main wire thermal bwcirc moves pytest signoff test clean

# A run's record beside its log (tools/wire_moves.py reads it): the commit, whether the tree had
# changes, and the start and end in UTC.
META_START = { echo "commit=$$(git rev-parse HEAD)"; echo "dirty=$$(git status --porcelain --untracked-files=no | wc -l)"; \
  echo "start=$$(date -u +%Y-%m-%dT%H:%M:%S)"; } > $(1)
META_END = echo "end=$$(date -u +%Y-%m-%dT%H:%M:%S)" >> $(1)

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

model16: $(PY)
	signoff sim $(CFG) model --corner tt --at ndiv=16

model24: $(PY)
	signoff sim $(CFG) model --corner tt --at ndiv=24

logic: $(PY)
	signoff sim $(CFG) logic --corner tt

flow: $(PY)
	signoff sim $(CFG) flow

# The last run's flow folder (make test or make main); the ORFS tree under it is never committed.
FLOW_RUN := build/signoff/rotrak-w0.15/spec/flow/tt
layout-png:
	test -f $(FLOW_RUN)/flow_report.json || { echo "no flow run in $(FLOW_RUN)"; exit 1; }
	$${PYTHON_EXE:?PYTHON_EXE not set} tools/draw_layout.py \
	  $(FLOW_RUN)/orfs/results/asap7/rotrak_ctrl/base/6_final.gds NONE $(FLOW_RUN)/flow_report.json \
	  docs/plots/flow_layout.png

flow-drc:
	test -f $(FLOW_RUN)/flow_report.json || { echo "no flow run in $(FLOW_RUN)"; exit 1; }
	set -o pipefail; ROTRAK_ROOT=$(CURDIR) FLOW_SDC=$(CURDIR)/flow/rotrak_ctrl.sdc \
	  FLOW_CORE_SDC=$(CURDIR)/$(FLOW_RUN)/core_loads.sdc TMPDIR=/tmp \
	  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/$(FLOW_RUN)/orfs drc 2>&1 | tee build/flow-drc.txt

# The main job: the whole sign-off run, then the plots that the benches wrote in their run folders
# are copied to docs/plots (tuning curves at the four corners, the lock transient and the step at
# tt in both modes, the phase noise by source at tt, N = 24).
RUN := build/signoff/rotrak-w0.15/spec
main: $(PY)
	mkdir -p build docs/plots
	$(call META_START,build/signoff-main.meta)
	set -o pipefail; signoff run $(CFG) -j $(JOBS) | tee build/signoff-main.txt; rc=$$?; \
	  $(call META_END,build/signoff-main.meta); exit $$rc
	$(MAKE) plots

# The plots of the last 0.15 fF run (make test or make main) to docs/plots: the tuning curves at
# the four corners, the lock transient and the step at tt in both modes, and the routed block.
plots:
	mkdir -p docs/plots
	for c in tt ss ss_cold ff; do cp $(RUN)/osc/$$c/tuning_$$c.png docs/plots/tuning_$$c.png; done
	for n in 16 24; do cp $(RUN)/loop/tt_ndiv_$$n/lock_$$n.png docs/plots/lock_tt_$$n.png; \
	  cp $(RUN)/loop/tt_ndiv_$$n/step_$$n.png docs/plots/step_tt_$$n.png; done
	$(MAKE) layout-png

# The doubled-load rerun (specification, section 7): the whole sign-off run with every wire load at
# 0.30 fF, in its own folder (build/signoff/rotrak-w0.30); not in CI. It fails when signoff fails.
wire: $(PY)
	mkdir -p build
	$(call META_START,build/signoff-wire.meta)
	set -o pipefail; signoff run $(CFG) -D wire_ff=0.30 -j $(JOBS) | tee build/signoff-wire.txt; rc=$$?; \
	  $(call META_END,build/signoff-wire.meta); exit $$rc

# The codes calibrated at one end of 0 to 105 C held while the loop runs at the other (benches/
# design.toml, rows temp_hold and temp_hold_freq; benches/thermal.py): the thermal bench at tt, ss
# and ff, the loop at 0 and 105 C, N = 16 and 24 (12 runs, the rows' own `at`), in
# build/signoff/thermal, whose spec/table.md holds each row's verdict; not in CI (README, "Cost").
# `signoff sim`, since `signoff run` on benches/design.toml would judge the specification's rows
# too, which have no bench there.
thermal: $(PY)
	mkdir -p build
	$(call META_START,build/signoff-thermal.meta)
	set -o pipefail; signoff sim benches/design.toml thermal --corner tt,ss,ff -j $(JOBS) \
	  --out build/signoff/thermal | tee build/signoff-thermal.txt; rc=$$?; \
	  $(call META_END,build/signoff-thermal.meta); exit $$rc

# The closed-loop bandwidth after trim from the transistor blocks at the logic's codes (benches/
# design.toml, rows bw_circuit_min and bw_circuit_max; benches/bw_circuit.py): tt, ss, ss_cold and
# ff, N = 16 and 24 (8 runs), in build/signoff/bwcirc; not in CI. `signoff sim`, as for thermal.
bwcirc: $(PY)
	mkdir -p build
	$(call META_START,build/signoff-bwcirc.meta)
	set -o pipefail; signoff sim benches/design.toml bw_circuit --corner tt,ss,ss_cold,ff \
	  -j $(JOBS) --out build/signoff/bwcirc | tee build/signoff-bwcirc.txt; rc=$$?; \
	  $(call META_END,build/signoff-bwcirc.meta); exit $$rc

# The move report: the 0.15 fF run of make test (CI) or, if newer, of make main, against make wire.
BASE_LOG = $(shell ls -t build/signoff-test.txt build/signoff-main.txt 2>/dev/null | head -n 1)
moves: $(PY)
	test -n "$(BASE_LOG)" || { echo "no 0.15 fF run (make test or make main) in build/"; exit 1; }
	$(PY) tools/wire_moves.py build/signoff/rotrak-w0.15 $(BASE_LOG) build/signoff/rotrak-w0.30 build/signoff-wire.txt

pytest: $(PY)
	$(PY) -m pytest -q tests

signoff: $(PY)
	@echo "== signoff/pending (every figure not met yet, and every part not built yet)"; cat signoff/pending
	$(call META_START,build/signoff-test.meta)
	signoff run $(CFG) -j $(JOBS) | tee build/signoff-test.txt; rc=$${PIPESTATUS[0]}; \
	  $(call META_END,build/signoff-test.meta); test "$$rc" = 0
	@tail -n 1 build/signoff-test.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: pytest
	mkdir -p build
	$(MAKE) signoff

clean:
	rm -rf build
