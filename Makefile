# ==============================================================================
# Makefile               build, benches and sign-off of andcal-sar
# ==============================================================================

SIGNOFF  := signoff
CONFIG   := signoff/sar.toml
PYTHON   := python3
JOBS     ?= 8

.PHONY: all build typ corners mc layout extract model-check sndr plot-tools datasheet unit test clean

all: build

include mk/controller.mk
include mk/drift.mk
include mk/rules.mk
include mk/layout.mk
include mk/flow.mk

build: cosim gates layout

# ------------------------------------------------------------------------------
# Benches of the specification
# ------------------------------------------------------------------------------

typ: build
	$(SIGNOFF) sim $(CONFIG) dc_codes --corner tt -j $(JOBS)

corners: build
	$(SIGNOFF) sim $(CONFIG) dc_codes --corner tt,ss_cold,ff_hot -j $(JOBS)

mc: build
	$(SIGNOFF) sim $(CONFIG) cal_offset --samples 20 -j $(JOBS)

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------
# matplotlib is installed for the plots only, so the sign-off runs without it.

SNDR_DIR := build/sndr

model-check: build
	$(SIGNOFF) sim $(CONFIG) model_check --corner tt -j 1 --out build/model_check

sndr: build plot-tools
	rm -rf $(SNDR_DIR)
	$(SIGNOFF) sim $(CONFIG) model_sndr --corner tt,ss_cold,ff_hot --samples 10 -j $(JOBS) --out $(SNDR_DIR)
	$(PYTHON) -m sarmeas.sndr_record $(SNDR_DIR)

# The datasheet reads the last sign-off run, and makes one if there is none.
datasheet: build/signoff/sar/report.json build/signoff/comparator/report.json
	$(PYTHON) scripts/datasheet.py

build/signoff/sar/report.json:
	$(MAKE) build
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) || true

build/signoff/comparator/report.json:
	$(MAKE) build
	$(SIGNOFF) run $(COMPARATOR_CHECK) -j $(JOBS) || true

plot-tools:
	$(PYTHON) -c "import matplotlib" 2>/dev/null \
	    || $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

# The comparator's own sign-off runs beside the converter's on one core,
# because the converter's run ends on its two longest benches with cores idle.
test: build unit rules
	status=0; \
	$(SIGNOFF) run $(COMPARATOR_CHECK) -j 1 > build/comparator_signoff.log 2>&1 & cell=$$!; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=1; \
	wait $$cell || status=1; \
	cat build/comparator_signoff.log; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
