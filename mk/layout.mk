# ==============================================================================
# layout.mk              comparator layout, its checks and extraction
# ==============================================================================

KLAYOUT          := klayout
KLAYOUT_PATH     ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_DIR       := build/layout
COMPARATOR_GDS   := $(LAYOUT_DIR)/comparator.gds
COMPARATOR_CHECK := signoff/comparator.toml

.PHONY: layout extract layout-record layout-image

layout: $(COMPARATOR_GDS)

$(COMPARATOR_GDS): scripts/draw_comparator.py mk/layout.mk
	mkdir -p $(LAYOUT_DIR)
	KLAYOUT_PATH=$(KLAYOUT_PATH) COMPARATOR_GDS=$@ $(KLAYOUT) -zz -r scripts/draw_comparator.py

# DRC, LVS and capacitance extraction of the drawn core, then its netlist
extract: layout
	$(SIGNOFF) run $(COMPARATOR_CHECK) --only drc,lvs,pex -j 3
	$(SIGNOFF) extract $(COMPARATOR_CHECK) comparator

# Centroids of the matched devices and capacitance of the mirrored nets
layout-record: extract
	$(PYTHON) scripts/layout_record.py $(COMPARATOR_GDS) build/extracted/comparator.spice

# Picture for the README, redrawn by hand after a layout change
layout-image: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) COMPARATOR_GDS=$(COMPARATOR_GDS) \
	    $(KLAYOUT) -zz -r scripts/plot_layout.py
