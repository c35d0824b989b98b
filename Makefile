# Gunsol build: schematic netlists, the encoder's cosim library, tests

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch))
VLNGGEN := $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))

.PHONY: all netlists cosim test clean

all: netlists cosim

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

test: all
	tclsh tests/all.tcl

clean:
	rm -rf build
