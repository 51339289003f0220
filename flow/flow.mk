FLOW_DIR := build/flow

.PHONY: flow
flow:
	bash flow/run.sh $(FLOW_DIR)
