FLOW_HOME  ?= /opt/orfs/flow
FLOW_WORK  ?= build/flow/run
FLOW_CORES ?= 2

.PHONY: flow flow-clean

# lmq_sar from RTL to routed layout, then its figures
flow:
	$(PYTHON) flow/run.py --work $(FLOW_WORK) --flow-home $(FLOW_HOME) --cores $(FLOW_CORES)

flow-clean:
	rm -rf build/flow
