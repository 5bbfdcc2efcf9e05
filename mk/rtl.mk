# Offset sequencer for Icarus and d_cosim

RTL_SOURCES := rtl/offset_sequencer.sv
RTL_VVP := build/rtl/offset_sequencer.vvp

COSIM_DECK := tests/cases/sequencer_cosim_load.sp

.PHONY: rtl rtl-lint cosim-check

rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES) | packages
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL_SOURCES)

rtl-lint: $(RTL_SOURCES)
	verilator --lint-only -Wall $(RTL_SOURCES)
	yosys -q -p "read_verilog -sv $(RTL_SOURCES); synth -top offset_sequencer"

# d_cosim load check through ngspice's Icarus shim
cosim-check: $(RTL_VVP) $(COSIM_DECK)
	tclsh mk/cosim_check.tcl
