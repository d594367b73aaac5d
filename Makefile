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

# the sample runs first, so that the unit tests that read the written libraries find them cached
test: setup
	@status=0; \
	$(MAKE) --no-print-directory sample || status=1; \
	cp build/counts_run.txt build/counts_sample.txt || status=1; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "---- signoff/pending"; cat signoff/pending; \
	echo "---- counts of the CI sample"; cat build/counts_sample.txt || status=1; \
	$(PYTHON) -m weighpins.gates signoff/pending $(CONFIGS) || status=1; \
	exit $$status

figures: setup
	$(PYTHON) -m weighpins figures

clean:
	rm -rf build
