# ==============================================================================
#  Makefile  set-up, main job and tests
# ==============================================================================

PYTHON ?= python3
CORNER ?= tt
VENV   := .venv
BIN    := $(VENV)/bin
CONFIG := signoff/ebbcurrent.toml
STAMP  := $(VENV)/.installed

.PHONY: run lib test bench report venv clean

# ------------------------------------------------------------------------------
#  Environment
# ------------------------------------------------------------------------------

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e ".[test]"
	touch $@

venv: $(STAMP)

# ------------------------------------------------------------------------------
#  Main job
# ------------------------------------------------------------------------------

run: $(STAMP)
	$(BIN)/python -m ebbcurrent run --corner $(CORNER)

# the Liberty and its clkinv_8 sample, from the cache where it holds the runs; the
# cells that signoff/excluded.toml leaves out are simulated by make run alone
lib: $(STAMP)
	$(BIN)/python -m ebbcurrent lib --corner $(CORNER) --skip-excluded

# ------------------------------------------------------------------------------
#  Tests and sign-off
# ------------------------------------------------------------------------------

# Tables and library are rebuilt from an empty cache, so sign-off judges a fresh build.
test: $(STAMP)
	$(BIN)/python -m pytest
	rm -rf build/cache build/runs build/tables build/lib
	$(BIN)/python -m ebbcurrent run --corner $(CORNER) --skip-excluded
	status=0; \
	PATH="$(CURDIR)/$(BIN):$$PATH" signoff run $(CONFIG) || status=1; \
	$(BIN)/python -m ebbcurrent pending signoff/pending --config $(CONFIG) \
	    --report build/signoff/ebbcurrent/report.json || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
#  Measurements
# ------------------------------------------------------------------------------

# decks, points, wall and analysis time, and peak memory, cold and warm
bench: $(STAMP)
	$(BIN)/python -m ebbcurrent measure --corner $(CORNER)

# histograms and figures of a run, into the committed reports/
report: $(STAMP)
	$(BIN)/python -m ebbcurrent run --corner $(CORNER) --reports reports

clean:
	rm -rf build
