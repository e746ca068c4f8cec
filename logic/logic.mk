# SAR logic: Icarus testbenches, lint, synthesis check and the d_cosim build

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
IVERILOG := iverilog -g2012

# A planted fault builds into its own folder from its own copy of the RTL,
# e.g. make sar_tb SAR_RTL=build/fault/adc_sar.sv LOGIC_DIR=build/fault
LOGIC_DIR ?= build/logic
SAR_RTL ?= logic/adc_sar.sv
GATE_MODEL := $(LOGIC_DIR)/sg13g2_lgcp_1.v

.PHONY: logic sar_tb sar_reset sar_lint sar_synth sar_cosim

logic: sar_tb sar_reset sar_lint sar_synth sar_cosim

# Icarus prints a warning for each ifnone path in the kit's library, so only
# the clock-gating cell and its latch primitive are taken from it.
$(GATE_MODEL): $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
	@mkdir -p $(@D)
	{ echo '`timescale 1ns/10ps'; \
	  sed -n '/^primitive ihp_latch (/,/^endprimitive/p' $(STDCELL)/verilog/sg13g2_udp.v; \
	  sed -n '/^module sg13g2_lgcp_1 /,/^endmodule/p' $(STDCELL)/verilog/sg13g2_stdcell.v; } > $@.part
	grep -q '^endprimitive' $@.part && grep -q '^endmodule' $@.part
	mv $@.part $@

$(LOGIC_DIR)/adc_sar_tb.vvp: logic/adc_sar_tb.sv $(SAR_RTL) $(GATE_MODEL)
	$(IVERILOG) -s adc_sar_tb -o $@ $^

$(LOGIC_DIR)/adc_sar_reset_tb.vvp: logic/adc_sar_reset_tb.sv $(SAR_RTL) $(GATE_MODEL)
	$(IVERILOG) -s adc_sar_reset_tb -o $@ $^

$(LOGIC_DIR)/adc_sar_cosim.vvp: logic/adc_sar_cosim.sv $(SAR_RTL) $(GATE_MODEL)
	$(IVERILOG) -s adc_sar_cosim -o $@ $^

sar_tb: $(LOGIC_DIR)/adc_sar_tb.vvp
	vvp -n $<

sar_reset: $(LOGIC_DIR)/adc_sar_reset_tb.vvp
	vvp -n $<

# the waiver file silences the kit's model only
sar_lint: logic/stdcell.vlt $(SAR_RTL) $(GATE_MODEL)
	verilator --lint-only -Wall --top-module adc_sar $^

# the clock-gating cell stays a blackbox from the Liberty
sar_synth: $(SAR_RTL)
	@mkdir -p $(LOGIC_DIR)
	yosys -q -l $(LOGIC_DIR)/synth.log -p "read_liberty -lib $(STDCELL_LIB); read_slang $<; \
	    synth -top adc_sar; check -assert; select -assert-count 2 t:sg13g2_lgcp_1; \
	    select -assert-none t:\$$_DLATCH_*; stat"

# the deck reads build/logic/adc_sar_cosim.vvp
sar_cosim: build/logic/adc_sar_cosim.vvp
	ngspice -b benches/adc_sar_cosim.sp
