# ----------------------------------------------------------------------------
# Makefile : set-up, the main job and the tests
# ----------------------------------------------------------------------------

PYTHON  ?= .venv/bin/python
WORKERS ?= 2
SIGNOFF ?= signoff
CONFIGS := signoff/kit_cells.toml signoff/own_cells.toml

CORNER  := tt_025C_1v80
# make test runs nothing beside the sample, so its pool takes one worker a core, and at least two
CORES   := $(shell n=$$(nproc 2>/dev/null || echo 2); [ "$$n" -ge 2 ] 2>/dev/null || n=2; echo $$n)
SAMPLE_WORKERS ?= $(CORES)
# minutes, so that set-up, unit tests and signoff fit the rest of CI's hour on two cores
DEADLINE := 38
REFERENCE = build/signoff/kit_cells/models/reference.$(CORNER).csv

.PHONY: setup lib test unit sample reports signoff figures release clean

setup: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

# main job: every cell of weighpins/common/default_cells.txt at every corner built so far, into build/lib/CORNER, with
# its reports in build/reports
lib: setup
	$(PYTHON) -m weighpins run --workers $(WORKERS)

unit: setup
	$(PYTHON) -m pytest -q

# the CI sample, into build/sample/CORNER
sample: setup
	$(PYTHON) -m weighpins run --sample --workers $(SAMPLE_WORKERS) --deadline $(DEADLINE)

# The committed outputs: the main job's reports go to reports/, and liberty/CORNER takes a copy of the sample's
# libraries. The copy names the complete libraries alone, and a failed run stops the recipe before it.
reports: setup
	$(PYTHON) -m weighpins run --workers $(WORKERS) --reports reports
	$(PYTHON) -m weighpins run --sample --workers $(SAMPLE_WORKERS) --deadline $(DEADLINE)
	mkdir -p liberty/$(CORNER)
	cp build/sample/$(CORNER)/kit_cells.lib build/sample/$(CORNER)/own_cells.lib liberty/$(CORNER)/

signoff: sample
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# The sample runs first, so that the unit tests that read the written libraries find them cached. The
# signoff target runs the sample again, which must start no ngspice. The counts, not the wall time,
# are the sample's budget.
test: setup
	@status=0; \
	$(MAKE) --no-print-directory sample || status=1; \
	cp build/counts_run.txt build/counts_sample.txt || status=1; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	cp build/counts_run.txt build/counts_rerun.txt || status=1; \
	$(PYTHON) -m weighpins.write.kit_timing --tables build/sample/$(CORNER)/kit_cells.tables.csv --reference $(REFERENCE) \
	    --corner $(CORNER) --out build/reports/kit_timing_$(CORNER).md --images build/reports || status=1; \
	echo "---- signoff/pending"; cat signoff/pending; \
	echo "---- counts of the CI sample, then of its second run"; cat build/counts_sample.txt build/counts_rerun.txt || status=1; \
	$(PYTHON) -m weighpins.common.budget build/counts_sample.txt --starts 150 --transients 16000 || status=1; \
	$(PYTHON) -m weighpins.common.budget build/counts_rerun.txt --starts 0 || status=1; \
	$(PYTHON) -m weighpins.gates signoff/pending $(CONFIGS) --tables build/sample/$(CORNER)/kit_cells.tables.csv \
	    build/sample/$(CORNER)/own_cells.tables.csv || status=1; \
	exit $$status

# The complete libraries are signed off with the same limits by the lib variant of each configuration. The
# release report is written whatever the verdicts, and the target fails while signoff/pending holds a row.
release: setup
	@status=0; \
	state="$$($(PYTHON) -c 'from pathlib import Path; from weighpins.write.report import commit_of; print(commit_of(Path.cwd()))')"; \
	$(PYTHON) -m weighpins run --workers $(WORKERS) --reports build/release/lib_reports || status=1; \
	$(PYTHON) -m weighpins run --sample --reports build/release/sample_reports || status=1; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config --release -D scope=lib || status=1; \
	    name=$$(basename $$config .toml); mkdir -p build/release/$$name; \
	    cp build/signoff/$$name/report.json build/release/$$name/ || status=1; \
	    if [ -f build/signoff/$$name/models/reference.$(CORNER).csv ]; then \
	        cp build/signoff/$$name/models/reference.$(CORNER).csv build/release/$$name/; fi; \
	done; \
	$(PYTHON) -m weighpins.write.kit_timing --tables build/lib/$(CORNER)/kit_cells.tables.csv \
	    --reference build/release/kit_cells/reference.$(CORNER).csv --corner $(CORNER) --command "make release" \
	    --commit "$$state" --out reports/kit_timing_$(CORNER).md --images build/reports || status=1; \
	$(PYTHON) -m weighpins.release --pending signoff/pending --out reports/release_$(CORNER).md --commit "$$state" \
	    $(foreach config,$(CONFIGS),build/release/$(basename $(notdir $(config)))/report.json) || status=1; \
	exit $$status

figures: setup
	$(PYTHON) -m weighpins figures

clean:
	rm -rf build
