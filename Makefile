# ----------------------------------------------------------------------------
# Makefile : set-up, the main job and the tests
# ----------------------------------------------------------------------------

PYTHON  ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIGS := signoff/kit_cells.toml signoff/own_cells.toml

.PHONY: setup lib test unit sample signoff figures clean

setup: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

# main job: every kit cell at every corner built so far
lib: setup
	$(PYTHON) -m weighpins run

unit: setup
	$(PYTHON) -m pytest -q

sample: setup
	$(PYTHON) -m weighpins run --sample --deadline 40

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
	echo "---- signoff/pending"; cat signoff/pending; \
	echo "---- counts of the CI sample, then of its second run"; cat build/counts_sample.txt build/counts_rerun.txt || status=1; \
	$(PYTHON) -m weighpins.budget build/counts_sample.txt --starts 150 --transients 16000 || status=1; \
	$(PYTHON) -m weighpins.budget build/counts_rerun.txt --starts 0 || status=1; \
	$(PYTHON) -m weighpins.gates signoff/pending $(CONFIGS) || status=1; \
	exit $$status

figures: setup
	$(PYTHON) -m weighpins figures

clean:
	rm -rf build
