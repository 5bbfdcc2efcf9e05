# Drawn column core: layout, substrate network, layout plot and the aggressor sweep

.PHONY: layout substrate layout-plot aggressor-sweep

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES := $(wildcard layout/*.tcl)

layout: build/layout/column_core.gds build/layout/substrate_network.spice

# Magic keeps going after a script error, so the GDS is removed first and its
# absence afterwards fails the target.
build/layout/column_core.gds: $(LAYOUT_SOURCES)
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/column_core.tcl < /dev/null > build/layout/column_core.log 2>&1
	@test -f $@ || { cat build/layout/column_core.log; exit 1; }

build/layout/substrate_network.spice: build/layout/column_core.gds layout/substrate_network.tcl
	tclsh layout/substrate_network.tcl build/layout/column_core_flat.mag $@

# benches/substrate_network.spice is committed; this target renews it from the drawing
substrate: build/layout/substrate_network.spice
	cp $< benches/substrate_network.spice

layout-plot: build/layout/column_core.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/column_core.gds doc/figures/column_core_layout.png

# five edge positions on every network, and the side-by-side pair, at tt
aggressor-sweep: all
	signoff sim sweeps/aggressor.toml aggressor --corner tt_sweep --samples 0 --out build/sweep | tee build/aggressor_sweep.txt
