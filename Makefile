PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
BUILT := build/.built
RULES := $(PY) -m carrel.checks.deck signoff/rules/poly9_capm10.drc build/gds/*.gds
SOURCES := $(shell find carrel designs -name '*.py' -o -name '*.j2' -o -name '*.toml')

.PHONY: all build test unit analysis proofs rules signoff clean

all: build

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

build: $(BUILT)

$(BUILT): $(STAMP) $(SOURCES)
	$(PY) -m carrel.build --out build --design designs.preamp.build
	touch $@

# Rewrites the sizing file, then regenerates the benches' nodeset, the gm/ID tables, the analysis
# and doc/analysis.md, printing progress by run count.
analysis: $(STAMP)
	$(PY) -m designs.preamp.sizing
	$(MAKE) build
	$(PY) -m designs.preamp.nodeset
	$(PY) -m designs.preamp.analysis.report --workers 8

# The gain and ENC of the impulse and noise benches at tt_27 against the lcapy and hand models.
proofs: build
	$(PY) -m designs.preamp.analysis.proofs

# poly.9 and capm.10, which neither the kit's sky130A_mr.drc nor Magic checks.
rules: build
	$(RULES)

unit: $(STAMP)
	$(PY) -m pytest -q

# Every step runs even when one fails, so a broken unit test still shows the sign-off verdicts.
test: build
	@status=0; \
	for step in "$(PY) -m pytest -q" "$(RULES)" \
			"signoff run signoff/primitives.toml" "signoff run signoff/preamp.toml" \
			"$(PY) -m designs.preamp.analysis.proofs"; do \
		start=$$(date +%s); \
		$$step || status=1; \
		echo "== $$step: $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

clean:
	rm -rf build
