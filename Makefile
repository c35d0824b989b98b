# Gunsol build: schematic netlists, the encoder's cosim library, tests

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch))
VLNGGEN := $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists cosim layout layout-png test clean

all: netlists cosim layout

cosim: build/cosim/gunsol_cosim.so

# vlnggen names the library after the first .v file and builds it in the current folder
build/cosim/gunsol_cosim.so: rtl/gunsol_cosim.v rtl/gunsol_encoder.sv
	@test -n "$(VLNGGEN)" || { echo "ngspice's vlnggen script not found"; exit 1; }
	@mkdir -p $(@D)
	cd $(@D) && ngspice $(VLNGGEN) $(abspath rtl/gunsol_cosim.v) $(abspath rtl/gunsol_encoder.sv) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -s $@

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@

# The script takes a second, so it always runs; a Tcl error leaves no GDS behind. LVS compares
# the array with the comparator's netlist, so that comes along.
layout: build/xschem/gunsol_comparator.spice
	@mkdir -p build/layout
	rm -f build/layout/gunsol_comparator_array.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gunsol_comparator_array.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/gunsol_comparator_array.gds || { grep -i error build/layout/magic.log; exit 1; }

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/gunsol_comparator_array.gds doc/comparator_array.png

test: all
	tclsh tests/all.tcl

clean:
	rm -rf build
