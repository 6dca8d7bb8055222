# the logic through the stock OpenROAD flow on asap7; work, results, logs and reports in build/flow
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

.PHONY: flow

flow:
	$(PYTHON) -m nutap.benches.flow
