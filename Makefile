# ==============================================================================
# Makefile               build, benches and sign-off of andcal-sar
# ==============================================================================

SIGNOFF  := signoff
CONFIG   := signoff/sar.toml
CONFIGS  := signoff/sar.toml signoff/comparator.toml
PYTHON   := python3
JOBS     ?= 8

.PHONY: all build typ corners mc layout extract model-check sndr datasheet unit test clean

all: build

include mk/controller.mk
include mk/drift.mk
include mk/rules.mk
include mk/layout.mk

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

model-check sndr datasheet:
	@echo "make $@: this part is not built yet (see signoff/pending)" >&2
	@exit 1

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

test: build unit rules
	status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
