# ============================================================================
# Makefile   make lib and make test
# ============================================================================

PYTHON ?= python3.11
VENV   := .venv
BIN    := $(VENV)/bin
CORNER := tt

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -ec

.PHONY: lib test reports clean

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

lib: $(VENV)/installed
	$(BIN)/utcap characterise --corner $(CORNER)
	$(BIN)/utcap compare-kit --corner $(CORNER)

# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------

test: $(VENV)/installed
	$(BIN)/python -m pytest -q
	$(MAKE) lib
	mkdir -p build
	signoff run signoff/utcap.toml | tee build/signoff.txt
	$(BIN)/utcap pending
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

# ----------------------------------------------------------------------------
# Committed reports
# ----------------------------------------------------------------------------

REPORTS := summary.txt calibration.txt resolution.txt kit_comparison.csv kit_groups.csv methods.csv \
           driver.txt driver_check.txt dcalc.txt path.txt map.txt verify.txt history.txt

reports: lib
	$(BIN)/utcap driver --corner $(CORNER)
	$(BIN)/utcap prove-dcalc --corner $(CORNER)
	$(BIN)/utcap prove-path --corner $(CORNER)
	$(BIN)/utcap map --corner $(CORNER)
	$(BIN)/utcap verify --corner $(CORNER)
	$(BIN)/utcap history-study --corner $(CORNER)
	mkdir -p reports/$(CORNER) lib/$(CORNER)
	rm -f lib/$(CORNER)/*.lib reports/$(CORNER)/*_ASAP7_75t_*.txt
	cp build/lib/$(CORNER)/*.lib lib/$(CORNER)/
	for name in $(REPORTS) $$(cd build/reports/$(CORNER) && ls *_ASAP7_75t_*.txt); do \
	    { echo "# copied by make reports from build/reports/$(CORNER) of make lib and the proof commands, source commit $$(git rev-parse --short HEAD)"; \
	      cat build/reports/$(CORNER)/$$name; } > reports/$(CORNER)/$$name; \
	done
	{ echo "# utcap bench, source commit $$(git rev-parse --short HEAD), $$(nproc) cores"; \
	  $(BIN)/utcap bench; } > reports/$(CORNER)/bench.txt

clean:
	rm -rf build $(VENV)
