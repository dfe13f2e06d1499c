# ============================================================================
# Makefile   make lib and make test
# ============================================================================

PYTHON  ?= python3.11
VENV    := .venv
BIN     := $(VENV)/bin
CORNERS := tt ff ss

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -ec

.PHONY: lib all-corners ci-lib corners test reports surrogate-reports clean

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

# The corners run side by side, each on every core, so that one corner's
# sweeps and study fill the cores that another leaves idle. Each line is
# prefixed with its corner. A cell left out for a failed run (exit 1) is
# judged by signoff and its pending row; any other stop fails.
define characterise_corners
	status=0; pids=(); \
	for corner in $(CORNERS); do \
	    { $(BIN)/utcap characterise --corner $$corner $(1) 2>&1 | sed -u "s/^/$$corner: /"; } & pids+=($$!); \
	done; \
	for pid in "$${pids[@]}"; do wait $$pid && code=0 || code=$$?; [ $$code -le 1 ] || status=1; done; \
	for corner in $(CORNERS); do $(BIN)/utcap compare-kit --corner $$corner || status=1; done; \
	exit $$status
endef

# every cell at every kit corner and, beside it, the surrogate of every input
# pin. The surrogate's anchors and held-out runs need no corner, so the
# corners run at a lower priority, and the surrogate waits for their exit
# status in build/corners.status before it judges its pins against them.
# STUDY names the slew study of an earlier run, which is then not run again.
lib: $(VENV)/installed
	mkdir -p build
	rm -f build/corners.status
	status=0; \
	{ $(BIN)/utcap surrogate --all --corners-status build/corners.status $(if $(STUDY),--study $(STUDY)) 2>&1 \
	    | sed -u "s/^/surrogate: /"; } & fit=$$!; \
	nice -n 10 $(MAKE) --no-print-directory all-corners && code=0 || code=$$?; \
	echo $$code > build/corners.status.new; mv build/corners.status.new build/corners.status; \
	[ $$code -eq 0 ] || status=1; \
	wait $$fit && code=0 || code=$$?; [ $$code -le 1 ] || status=1; \
	exit $$status

all-corners: $(VENV)/installed
	$(call characterise_corners,)

# the cells that CI builds at each corner (ci_cells of cells/asap7_seq.toml),
# and beside them the surrogate of the pins of cells/surrogate.toml with the
# committed flavour laws; a pin left out (exit 1) must stand on the pending
# list, which the held-out bench checks. The corners run at a lower priority:
# the surrogate's rounds of anchors run one after another and are the longest
# path, and the corners fill the cores that a round's last sessions leave idle.
ci-lib: $(VENV)/installed
	status=0; \
	{ $(BIN)/utcap surrogate --ci --laws lib/surrogate 2>&1 \
	    | sed -u "s/^/surrogate: /"; } & fit=$$!; \
	nice -n 10 $(MAKE) --no-print-directory corners || status=1; \
	wait $$fit && code=0 || code=$$?; [ $$code -le 1 ] || status=1; \
	exit $$status

corners: $(VENV)/installed
	$(call characterise_corners,--ci)

# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------

# pytest runs beside the characterisation, whose cores it shares at the
# corners' priority; both must pass before signoff judges the library. The two configurations then run
# side by side, each line prefixed with its name, and each keeps its whole
# output in build/signoff-NAME.txt.
test: $(VENV)/installed
	mkdir -p build
	status=0; \
	nice -n 10 $(BIN)/python -m pytest -q --durations=15 > build/pytest.txt 2>&1 & tests=$$!; \
	$(MAKE) ci-lib || status=1; \
	wait $$tests || status=1; \
	cat build/pytest.txt; \
	exit $$status
	status=0; pids=(); \
	for config in utcap utcap-corners; do \
	    { signoff run signoff/$$config.toml | tee build/signoff-$$config.txt | sed -u "s/^/$$config: /"; } & \
	    pids+=($$!); \
	done; \
	for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	$(BIN)/utcap pending || status=1; \
	for config in utcap utcap-corners; do \
	    tail -n 1 build/signoff-$$config.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Committed reports
# ----------------------------------------------------------------------------

REPORTS := summary.txt calibration.txt resolution.txt kit_comparison.csv kit_groups.csv methods.csv \
           kit_missed.txt driver.txt driver_check.txt dcalc.txt path.txt map.txt verify.txt

# The library that make lib built at every corner is copied to lib/, then
# judged by the two signoff configurations of the whole library side by
# side, whose benches run every proof command into build/reports/CORNER;
# then the history study at TT, the window study at TT and SS, the reports
# and the bench of the CI cells. Run it as make lib reports.
reports: surrogate-reports
	for corner in $(CORNERS); do \
	    mkdir -p lib/$$corner; \
	    rm -f lib/$$corner/*.lib; \
	    cp build/lib/$$corner/*.lib lib/$$corner/; \
	done
	status=0; pids=(); \
	for config in utcap-full utcap-corners-full; do \
	    { echo "# signoff run signoff/$$config.toml by make reports at source commit $$(git rev-parse --short HEAD)"; \
	      signoff run signoff/$$config.toml; } > reports/signoff-$$config.txt 2>&1 & pids+=($$!); \
	done; \
	for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	tail -n 3 reports/signoff-utcap-full.txt reports/signoff-utcap-corners-full.txt; \
	exit $$status
	$(BIN)/utcap history-study --corner tt
	for corner in tt ss; do $(BIN)/utcap window-study --corner $$corner; done
	commit=$$(git rev-parse --short HEAD); \
	for corner in $(CORNERS); do \
	    mkdir -p reports/$$corner; \
	    rm -f reports/$$corner/*_ASAP7_75t_*.txt; \
	    names="$(REPORTS) $$(cd build/reports/$$corner && ls *_ASAP7_75t_*.txt)"; \
	    [ $$corner != tt ] || names="$$names history.txt"; \
	    [ $$corner == ff ] || names="$$names window.txt"; \
	    for name in $$names; do \
	        { echo "# copied by make reports at source commit $$commit from build/reports/$$corner of make lib and of signoff's runs of the proof commands"; \
	          cat build/reports/$$corner/$$name; } > reports/$$corner/$$name; \
	    done; \
	done
	{ echo "# utcap bench, source commit $$(git rev-parse --short HEAD), $$(nproc) cores"; \
	  $(BIN)/utcap bench; } > reports/bench.txt

# The coefficient files of make lib's surrogate go to lib/surrogate, and its
# report and histograms, written again from build/surrogate by the source
# of this commit, to reports/. The slew study is copied where make lib ran
# it (no STUDY).
surrogate-reports: $(VENV)/installed
	$(BIN)/utcap surrogate --report
	mkdir -p lib/surrogate reports/surrogate
	rm -f lib/surrogate/*.toml reports/surrogate/*.png
	cp build/surrogate/lib/*.toml lib/surrogate/
	cp build/reports/surrogate/surrogate/*.png reports/surrogate/
	commit=$$(git rev-parse --short HEAD); \
	if [ -f build/reports/surrogate/slew_study.csv ]; then \
	    { echo "# copied by make reports at source commit $$commit from build/reports/surrogate of make lib"; \
	      grep -v '^#' build/reports/surrogate/slew_study.csv; } > reports/tt/slew_study.csv; \
	fi; \
	for name in surrogate.txt surrogate_histograms.txt; do \
	    { echo "# copied by make reports at source commit $$commit from build/reports/surrogate of make lib"; \
	      cat build/reports/surrogate/$$name; } > reports/$$name; \
	done

clean:
	rm -rf build $(VENV)
