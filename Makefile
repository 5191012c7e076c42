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

# The sign-offs of the drawn blocks run one after another on one core beside
# the converter's, because the converter's run ends on its two longest benches
# with cores idle.
BLOCK_CHECKS := $(COMPARATOR_CHECK) signoff/cdac.toml signoff/sample_switch.toml signoff/clock_buffer.toml

test: build unit rules
	status=0; \
	( failed=0; for check in $(BLOCK_CHECKS); do \
	    $(SIGNOFF) run $$check -j 1 || failed=1; \
	  done; exit $$failed ) > build/block_signoff.log 2>&1 & blocks=$$!; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=1; \
	wait $$blocks || status=1; \
	cat build/block_signoff.log; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
