# Vilsa read path

BENCHES := pattern access wake sleep offset aggressor

.PHONY: all rtl decks tt test signoff clean

all: rtl decks

include mk/rtl.mk

# generated pattern deck
decks: benches/pattern.sp

benches/pattern.sp: benches/pattern.tcl
	tclsh benches/pattern.tcl > $@

# every bench at the typical corner, nominal devices, with a summary
tt: all
	@mkdir -p build
	@for bench in $(BENCHES); do \
	  signoff sim signoff/readpath.toml $$bench --corner tt --samples 0 || exit 1; \
	done 2>&1 | tee build/tt_summary.txt

test: all
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/readpath.toml

clean:
	rm -rf build
