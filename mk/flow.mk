# ==============================================================================
# flow.mk                sar_ctrl through the stock OpenROAD flow
# ==============================================================================

FLOW_WORK   ?= build/flow
FLOW_CORES  ?= 2

.PHONY: flow

flow:
	NUM_CORES=$(FLOW_CORES) scripts/run_flow.sh $(FLOW_WORK)
