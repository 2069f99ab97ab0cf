# bakline build and verification

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bakline.toml
STAMP := build/.deps

.PHONY: all deps osc test pytest signoff lines design-benches clean

all: osc

# Install the Python packages that the measurements and tests import
$(STAMP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

deps: $(STAMP)

# Regenerate the off-core ladders
lines:
	$(PYTHON) design/line.py

# Run osc at tt and plot it
osc: $(STAMP)
	$(SIGNOFF) sim $(CONFIG) osc --corner tt --samples 0 --out build/osc_tt
	$(PYTHON) -m bakline.plot build/osc_tt/spec/osc/tt/osc.raw build/osc_tt.png

pytest: $(STAMP)
	$(PYTHON) -m pytest -v tests

signoff: $(STAMP)
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

# Design benches with no row; their printed results are recorded in doc/design.rst
design-benches: $(STAMP)
	$(SIGNOFF) sim $(CONFIG) core_ac --corner tt,ss_cold,ss_hot,ff_cold --out build/core_ac
	$(SIGNOFF) sim $(CONFIG) headroom --corner tt,ss_cold,ss_hot,ff_cold --out build/headroom
	$(SIGNOFF) sim $(CONFIG) bank_branch --corner tt,ss_cold,ss_hot,ff_cold --out build/bank_branch
	$(SIGNOFF) sim $(CONFIG) bank_compare --corner tt,ss_cold,ss_hot,ff_cold --out build/bank_compare
	$(SIGNOFF) sim $(CONFIG) enable --corner ss_cold,ss_hot --out build/enable

clean:
	rm -rf build
