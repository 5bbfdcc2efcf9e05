# Offset sequencer for Icarus and d_cosim

RTL_SOURCES := rtl/offset_sequencer.sv
RTL_VVP := build/rtl/offset_sequencer.vvp

.PHONY: rtl rtl-lint

rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL_SOURCES)

rtl-lint: $(RTL_SOURCES)
	verilator --lint-only -Wall $(RTL_SOURCES)
	yosys -q -p "read_verilog -sv $(RTL_SOURCES); synth -top offset_sequencer"
