# Gunsol build: schematic netlists, the encoder's cosim library, tests

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch))

.PHONY: all netlists test clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@

test: all
	tclsh tests/all.tcl

clean:
	rm -rf build
