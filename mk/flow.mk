# CONTROLLER THROUGH THE STOCK FLOW
# The same run as the flow bench, into build/flow, on FLOW_CORES cores.
FLOW_CORES ?= 2

.PHONY: flow
flow:
	@mkdir -p build/flow
	NUM_CORES=$(FLOW_CORES) $(PYTHON) benches/flow.py build/flow
