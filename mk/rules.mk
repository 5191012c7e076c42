# ==============================================================================
# rules.mk               LU.b and wide-metal spacing of the comparator layout
# ==============================================================================

RULES_GDS     ?= build/layout/comparator.gds
RULES_REPORT  ?= build/layout/comparator_rules.lyrdb

.PHONY: rules

rules: layout
	$(PYTHON) scripts/check_rules.py $(RULES_GDS) --report $(RULES_REPORT)
