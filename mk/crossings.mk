# Crossing runs of the specification's ranges, kept out of make test and CI

.PHONY: crossings

# Included after mk/rtl.mk, the target first prepares the tools, the sequencer
# and the generated netlists, as tt does. Run standalone, it uses what is built.
crossings: $(if $(RTL_VVP),all)
	tclsh crossings/run.tcl
