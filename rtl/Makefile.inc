# Logic build, d_cosim library and logic tests

RTL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
RTL_BUILD := $(RTL_ROOT)/build/rtl
RTL_SOURCES := $(addprefix $(RTL_ROOT)/rtl/, \
  tc_sync.sv tc_regs.sv tc_lock.sv tc_seq.sv tc_fc.sv tc_sar.sv tc_fallback.sv tc_logic.sv)
RTL_COSIM_LIB := $(RTL_BUILD)/tc_logic_cosim.so
RTL_ORDER_LIB := $(RTL_BUILD)/cosim_order.so
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice

.PHONY: cosim-lib cosim-check logic-test fc-test sar-test fallback-test logic-bench

cosim-lib: $(RTL_COSIM_LIB)

# Build a d_cosim library with ngspice's own Verilator script. The script names its output after
# the first argument ending in .v, so each top is linked in under that name.
define rtl_vlnggen
	rm -rf $(RTL_BUILD)/$(1)_obj_dir $(RTL_BUILD)/$(1).so $(RTL_BUILD)/$(1).v
	mkdir -p $(RTL_BUILD)
	ln -s $(2) $(RTL_BUILD)/$(1).v
	cd $(RTL_BUILD) && $(NGSPICE) vlnggen -- --top-module $(1) $(3) $(1).v \
	  < /dev/null > $(1).vlnggen.log 2>&1 || { cat $(1).vlnggen.log; exit 1; }
	@test -f $(RTL_BUILD)/$(1).so || { cat $(RTL_BUILD)/$(1).vlnggen.log; \
	  echo "vlnggen did not build $(1).so"; exit 1; }
endef

$(RTL_COSIM_LIB): $(RTL_SOURCES) $(RTL_ROOT)/rtl/tc_logic_cosim.sv
	$(call rtl_vlnggen,tc_logic_cosim,$(RTL_ROOT)/rtl/tc_logic_cosim.sv,$(RTL_SOURCES))

$(RTL_ORDER_LIB): $(RTL_ROOT)/tests/cases/cosim_order.sv
	$(call rtl_vlnggen,cosim_order,$(RTL_ROOT)/tests/cases/cosim_order.sv,)

# Run the bit-order decks from the build folder, where d_cosim finds the libraries
cosim-check: $(RTL_COSIM_LIB) $(RTL_ORDER_LIB)
	cd $(RTL_BUILD) && $(NGSPICE) -b $(RTL_ROOT)/tests/cases/cosim_order.sp
	cd $(RTL_BUILD) && $(NGSPICE) -b $(RTL_ROOT)/tests/cases/cosim_order_logic.sp

logic-test: fc-test sar-test fallback-test
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $(RTL_BUILD)/tc_logic_tb.vvp $(RTL_SOURCES) $(RTL_ROOT)/tb/tc_logic_tb.sv
	$(VVP) -n $(RTL_BUILD)/tc_logic_tb.vvp
	$(IVERILOG) -g2012 -o $(RTL_BUILD)/tc_logic_reset_tb.vvp $(RTL_SOURCES) \
	  $(RTL_ROOT)/tb/tc_logic_reset_tb.sv
	$(VVP) -n $(RTL_BUILD)/tc_logic_reset_tb.vvp

# Frequency comparator alone
fc-test:
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $(RTL_BUILD)/tc_fc_tb.vvp $(RTL_ROOT)/rtl/tc_sync.sv $(RTL_ROOT)/rtl/tc_fc.sv \
	  $(RTL_ROOT)/tb/tc_fc_tb.sv
	$(VVP) -n $(RTL_BUILD)/tc_fc_tb.vvp

# SAR search alone
sar-test:
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $(RTL_BUILD)/tc_sar_tb.vvp $(RTL_ROOT)/rtl/tc_sar.sv $(RTL_ROOT)/tb/tc_sar_tb.sv
	$(VVP) -n $(RTL_BUILD)/tc_sar_tb.vvp

# Fallback stepper alone
fallback-test:
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $(RTL_BUILD)/tc_fallback_tb.vvp $(RTL_ROOT)/rtl/tc_fallback.sv \
	  $(RTL_ROOT)/tb/tc_fallback_tb.sv
	$(VVP) -n $(RTL_BUILD)/tc_fallback_tb.vvp

# Closed-loop logic bench around the behavioural core
logic-bench:
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $(RTL_BUILD)/tc_logic_bench.vvp $(RTL_SOURCES) \
	  $(RTL_ROOT)/tb/tc_analog_model.sv $(RTL_ROOT)/tb/tc_logic_bench.sv
	$(VVP) -n $(RTL_BUILD)/tc_logic_bench.vvp
