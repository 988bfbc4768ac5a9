# poly-sentry: rules -> pcells -> cells -> views -> signoff. One target per sign-off step.
# `make` sets up and builds every cell and its views into build/; `make check` runs the tests.

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= 4
STEP = $(BIN)/poly-sentry signoff
MC_SAMPLES ?= 200

# CI stages, in this order (tests/conftest.py assigns each test its stage): the central cells and
# the routed blocks, then the sequential cells with their Liberty arcs, then the rest.
STAGES := central sequential rest
MARK_central := central
MARK_sequential := sequential
MARK_rest := not central and not sequential

.PHONY: all setup cells views drc pcells lvs pex match xor block margin mc library check $(STAGES:%=check-%) \
	benchmark clean help

all: setup cells views

help:
	@echo "make            set up .venv, build every cell and its views into build/"
	@echo "make check      the tests (all sign-off gates, damaged copies, limits), stage by stage:"
	@echo "                $(STAGES); the first stage that fails stops the run"
	@echo "make check-STAGE                    run one stage of the tests"
	@echo "make cells | views                  build one step into build/"
	@echo "make drc | pcells | lvs | pex | match | xor | block | margin   run one sign-off gate"
	@echo "make mc         mismatch Monte Carlo of the monitor flops (MC_SAMPLES=$(MC_SAMPLES)) into reports/ (committed)"
	@echo "make library    copy the regenerated views into library/ (to commit)"
	@echo "make benchmark  time the steps and report (not a test)"

setup: $(BIN)/.installed
$(BIN)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: setup
	$(STEP) cells
views: setup
	$(STEP) views
drc: setup
	$(STEP) drc
pcells: setup
	$(STEP) pcells
lvs: setup
	$(STEP) lvs
pex: setup
	$(STEP) pex
match: setup
	$(STEP) match
xor: setup
	$(STEP) xor
block: setup
	$(STEP) block
margin: setup
	$(STEP) margin
mc: setup
	$(BIN)/python -m polysentry.signoff.margin --samples $(MC_SAMPLES) --out reports

library: views
	$(STEP) library

check: setup
	@for stage in $(STAGES); do $(MAKE) --no-print-directory check-$$stage || exit 1; done

$(STAGES:%=check-%): check-%: setup
	@echo "== stage $*"
	@$(BIN)/python -m pytest -n $(JOBS) -p no:cacheprovider -m "$(MARK_$*)" \
		|| { echo "check: stage $* failed"; exit 1; }

benchmark: setup
	$(BIN)/python -m polysentry.signoff.benchmark

clean:
	rm -rf build
