# Vilsa read path

BENCHES := pattern access wake sleep offset aggressor power_block mode_change

.PHONY: all tools packages rtl decks tt test signoff clean

all: tools rtl decks layout

# Debian packages for any tool the machine lacks
TOOLS := tclsh:tcl patch:patch iverilog:iverilog verilator:verilator yosys:yosys ngspice:ngspice magic:magic

# The packages give commands only. cosim-check (mk/rtl.mk) then proves that
# ngspice can run the sequencer through its Icarus shim.
tools: packages cosim-check

packages:
	@missing=""; for pair in $(TOOLS); do \
	  command -v $${pair%%:*} >/dev/null || missing="$$missing $${pair#*:}"; \
	done; \
	if [ -n "$$missing" ]; then \
	  apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q $$missing; \
	fi
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }

include mk/rtl.mk
include mk/crossings.mk
include mk/layout.mk

# generated netlists
decks: benches/pattern.sp circuits/control.spice

benches/pattern.sp: benches/pattern.tcl
	tclsh benches/pattern.tcl > $@

circuits/control.spice: circuits/control.tcl
	tclsh circuits/control.tcl > $@

# every bench at the typical corner, nominal devices, with a count of rows met and missed
tt: all
	tclsh mk/tt.tcl $(BENCHES)

# read energy of the access testbench by supply group, table in build/energy/groups.txt
.PHONY: energy
energy: tools
	tclsh benches/energy_groups.tcl

test: all
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/readpath.toml

clean:
	rm -rf build
