# Verilog-A ring and behavioural loop

MODEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
MODEL_BUILD := $(MODEL_ROOT)/build/model
MODEL_OSDI := $(MODEL_BUILD)/tc_ring_va.osdi
OPENVAF ?= openvaf
NGSPICE ?= ngspice

.PHONY: model model-ring loop-behav

model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_ROOT)/model/tc_ring_va.va
	mkdir -p $(MODEL_BUILD)
	$(OPENVAF) $< -o $@

# Run a deck from the repository root, keep its log and show its figures
define model_deck
	@echo "model: running $(1), log in build/model/$(basename $(notdir $(1))).log"
	@cd $(MODEL_ROOT) && { $(NGSPICE) -b $(1) > $(MODEL_BUILD)/$(basename $(notdir $(1))).log 2>&1; \
	  status=$$?; grep -E '^[a-z_]+ = |^[a-z_]+: |^band ' $(MODEL_BUILD)/$(basename $(notdir $(1))).log; \
	  grep -E 'analysis time' $(MODEL_BUILD)/$(basename $(notdir $(1))).log; \
	  test $$status -eq 0 || { echo "model: $(1) failed with status $$status"; exit 1; }; }
endef

# Band curves and injection of the ring model
model-ring: $(MODEL_OSDI)
	$(call model_deck,model/ring_va.sp)

# Behavioural loop at N = 15 from a 6 % hand-over error, logic through d_cosim
loop-behav: $(MODEL_OSDI) cosim-lib
	$(call model_deck,model/loop_behav.sp)
