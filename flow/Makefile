ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
WORK ?= $(ROOT)/build/flow
NUM_CORES ?= 2
ORFS = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(ROOT)/flow/config.mk WORK_HOME=$(WORK) \
  NUM_CORES=$(NUM_CORES) TMPDIR=/tmp

.PHONY: all synth clean

all:
	@mkdir -p $(WORK)
	$(ORFS) finish

synth:
	@mkdir -p $(WORK)
	$(ORFS) synth

clean:
	rm -rf $(WORK)
