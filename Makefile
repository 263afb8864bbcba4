# ==============================================================================
#  Makefile  set-up, main job and tests
# ==============================================================================

PYTHON ?= python3
CORNER ?= tt
CELLS  ?= library
VENV   := .venv
BIN    := $(VENV)/bin
CONFIG := signoff/ebbcurrent.toml
FULL   := signoff/ebbcurrent-full.toml
STAMP  := $(VENV)/.installed

.PHONY: run lib test full bench report venv clean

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
# cells that signoff/excluded.toml leaves out are simulated by make run alone, and
# CELLS=ci writes the CI sample's cells only
lib: $(STAMP)
	$(BIN)/python -m ebbcurrent lib --corner $(CORNER) --skip-excluded --cells $(CELLS)

# ------------------------------------------------------------------------------
#  Tests and sign-off
# ------------------------------------------------------------------------------

# Tables and the CI sample's library are rebuilt from an empty cache, so sign-off
# judges a fresh build; its benches run the playback, fits, ring and taper.
test: $(STAMP)
	@begin=$$(date +%s); $(BIN)/python -m pytest; status=$$?; \
	echo "== unit tests: $$(( $$(date +%s) - begin )) s"; exit $$status
	rm -rf build/cache build/runs build/tables build/lib
	@begin=$$(date +%s); $(BIN)/python -m ebbcurrent lib --corner $(CORNER) --cells ci; \
	status=$$?; echo "== library of the CI sample: $$(( $$(date +%s) - begin )) s"; exit $$status
	@begin=$$(date +%s); status=0; \
	PATH="$(CURDIR)/$(BIN):$$PATH" signoff run $(CONFIG) || status=1; \
	echo "== sign-off: $$(( $$(date +%s) - begin )) s"; \
	$(BIN)/python -m ebbcurrent pending signoff/pending --config $(CONFIG) --config $(FULL) \
	    --corner $(CORNER) --report build/signoff/ebbcurrent/report.json || status=1; \
	exit $$status

# Every cell built and signed off, outside CI, and the record committed from it.
full: $(STAMP)
	$(BIN)/python -m ebbcurrent run --corner $(CORNER)
	PATH="$(CURDIR)/$(BIN):$$PATH" signoff run $(FULL) || true
	$(BIN)/python -m ebbcurrent record --corner $(CORNER) --config $(FULL) --config $(CONFIG) \
	    --report build/signoff/ebbcurrent-full/report.json --out reports/signoff_full_$(CORNER).txt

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
