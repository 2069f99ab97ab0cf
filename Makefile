# bakline build and verification

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bakline.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP := build/.deps
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

CORNER ?= tt

.PHONY: all deps osc model gds extract rules plot test pytest signoff lines design-benches crossings sixteen datasheet clean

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
osc: $(STAMP) extract
	$(SIGNOFF) sim $(CONFIG) osc --corner tt --samples 0 --out build/osc_tt
	$(PYTHON) -m bakline.plot build/osc_tt/spec/osc/tt/osc.raw build/osc_tt.png

# Print the model's frequency, amplitude and phase-noise estimate at one corner (CORNER=tt)
model: $(STAMP) extract
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model_$(CORNER)

# Draw the core, the bank and the tail mirror from their scripts; they are always redrawn, so a patched script takes effect
gds:
	mkdir -p build/gds
	$(KLAYOUT) -zz -r layout/bakline_core.py
	$(KLAYOUT) -zz -r layout/bakline_bank.py
	$(KLAYOUT) -zz -r layout/bakline_tail.py

# Extract the drawn blocks with Magic and merge each device's parallel fingers for the benches
DRAWN := bakline_core bakline_tail bakline_bank
extract: gds
	mkdir -p build/merged
	$(SIGNOFF) extract layout/extract.toml $(DRAWN)
	for cell in $(DRAWN); do \
	  $(PYTHON) layout/merge.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# Check latch-up and wide-metal spacing on every drawn GDS
rules: gds
	$(PYTHON) layout/rules.py build/gds/*.gds

# Render each drawn block for the layout guide
plot: gds
	$(KLAYOUT) -zz -r layout/plot.py

pytest: $(STAMP)
	$(PYTHON) -m pytest -v tests

# Sign off every configuration, and fail if any one fails
signoff: $(STAMP) extract
	@status=0; for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: pytest gds rules signoff

# Design benches with no row; their printed results are recorded in doc/design.rst
design-benches: $(STAMP) extract
	$(SIGNOFF) sim $(CONFIG) core_ac --corner tt,ss_cold,ss_hot,ff_cold --out build/core_ac
	$(SIGNOFF) sim $(CONFIG) headroom --corner tt,ss_cold,ss_hot,ff_cold --out build/headroom
	$(SIGNOFF) sim $(CONFIG) bank_branch --corner tt,ss_cold,ss_hot,ff_cold --out build/bank_branch
	$(SIGNOFF) sim $(CONFIG) bank_compare --corner tt,ss_cold,ss_hot,ff_cold --out build/bank_compare
	$(SIGNOFF) sim $(CONFIG) enable --corner ss_cold,ss_hot --out build/enable
	$(SIGNOFF) sim $(CONFIG) tune_cv --corner tt,ss_cold,ss_hot,ff_cold --out build/tune_cv
	$(SIGNOFF) sim $(CONFIG) tune_card --corner tt,ss_cold,ss_hot,ff_cold --out build/tune_card
	$(SIGNOFF) sim $(CONFIG) power_up --corner tt,ss_cold,ss_hot,ff_cold --out build/power_up
	$(SIGNOFF) sim $(CONFIG) band_change --corner tt,ss_cold,ss_hot,ff_cold --out build/band_change

# Run osc, band and each block's shortest bench once at the crossings; the results go in doc/design.rst.
# A row missed at a crossing does not stop the others, since rows such as freq_typ hold at tt only
CROSSINGS := ss_cold_high,ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold
crossings: $(STAMP) extract
	-$(SIGNOFF) sim crossings/bakline.toml osc --corner $(CROSSINGS) --samples 0 --out build/crossings/osc
	-$(SIGNOFF) sim crossings/bakline.toml band --corner $(CROSSINGS) --samples 0 --out build/crossings/band
	-$(SIGNOFF) sim crossings/bakline_core.toml core_gain --corner $(CROSSINGS) --samples 0 --out build/crossings/core_gain
	-$(SIGNOFF) sim crossings/bakline_tail.toml tail_mirror --corner $(CROSSINGS) --samples 0 --out build/crossings/tail_mirror
	-$(SIGNOFF) sim crossings/bakline_bank.toml bank_steps --corner $(CROSSINGS) --samples 0 --out build/crossings/bank_steps
	-$(SIGNOFF) sim crossings/bakline.toml tune_swing --corner $(CROSSINGS) --samples 0 --out build/crossings/tune_swing

# Run the small-signal band and tune benches and the start-up waits at all 16 crossings of process,
# passives, temperature and supply; the results go in doc/bank.rst and doc/design.rst
SIXTEEN := ss_cold,ss_hot,ff_cold,$(CROSSINGS),ss_hot_high,ss_bcs_cold_high,ss_bcs_hot_high,ff_cold_low,ff_hot,ff_wcs_cold_low,ff_wcs_hot_low,ff_wcs_hot
sixteen: $(STAMP) extract
	-$(SIGNOFF) sim crossings/sixteen.toml tune_swing --corner $(SIXTEEN) --samples 0 --out build/sixteen/tune_swing
	-$(SIGNOFF) sim crossings/sixteen.toml bank_compare --corner $(SIXTEEN) --samples 0 --out build/sixteen/bank_compare
	-$(SIGNOFF) sim crossings/sixteen.toml power_up --corner $(SIXTEEN) --samples 0 --out build/sixteen/power_up
	-$(SIGNOFF) sim crossings/sixteen.toml band_change --corner $(SIXTEEN) --samples 0 --out build/sixteen/band_change

# Draw the datasheet figures and write its results table from the whole sign-off run
datasheet: $(STAMP)
	$(PYTHON) -m bakline.datasheet build/signoff/bakline

clean:
	rm -rf build
