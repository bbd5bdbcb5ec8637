# ------------------------------------------------------------------
# rtl/build.mk   Logic image for co-simulation and its benches
# ------------------------------------------------------------------

LOGIC_SOURCES := rtl/welcs_clock_gate.sv rtl/welcs_logic.sv
LOGIC_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_IVERILOG = iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= \
                 -l $(LOGIC_CELLS)/primitives.v -l $(LOGIC_CELLS)/sky130_fd_sc_hd.v

.PHONY: logic-test logic-reset logic-bench

logic: $(BUILD)/logic/welcs_logic.vvp

$(BUILD)/logic/welcs_logic.vvp: $(LOGIC_SOURCES) rtl/build.mk
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -s welcs_logic -o $@ $(LOGIC_SOURCES)

$(BUILD)/logic/tb_welcs_logic.vvp: tests/rtl/tb_welcs_logic.sv $(LOGIC_SOURCES) rtl/build.mk
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -s tb_welcs_logic -o $@ $(LOGIC_SOURCES) $<

logic-test: $(BUILD)/logic/tb_welcs_logic.vvp
	vvp -N $<

$(BUILD)/logic/tb_welcs_logic_reset.vvp: tests/rtl/tb_welcs_logic_reset.sv $(LOGIC_SOURCES) rtl/build.mk
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -s tb_welcs_logic_reset -o $@ $(LOGIC_SOURCES) $<

logic-reset: $(BUILD)/logic/tb_welcs_logic_reset.vvp
	vvp -n $<

$(BUILD)/logic/tb_logic_bench.vvp: benches/logic/tb_logic_bench.sv benches/logic/welcs_analog_ideal.sv \
                                   $(LOGIC_SOURCES) rtl/build.mk
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -s tb_logic_bench -o $@ $(LOGIC_SOURCES) benches/logic/welcs_analog_ideal.sv $<

logic-bench: $(BUILD)/logic/tb_logic_bench.vvp
	vvp -n $<
