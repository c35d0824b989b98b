# Gunsol build: schematic netlists, the encoder's cosim library, tests

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch))
VLNGGEN := $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists cosim drawn layout layout-png plots plot-tools test clean

all: netlists cosim layout

cosim: build/cosim/gunsol_cosim.so

# The encoder's clock gate is the kit's own cell. Verilator and Icarus both take the kit's
# functional model (FUNCTIONAL set, UNIT_DELAY empty), so every simulation reads that, and
# synthesis reads the cell's Liberty. The model carries a timescale and our RTL does not, so
# Verilator is given the same one as a default.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODELS := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

# vlnggen names the library after the first .v file and builds it in the current folder
build/cosim/gunsol_cosim.so: rtl/gunsol_cosim.v rtl/gunsol_encoder.sv
	@test -n "$(VLNGGEN)" || { echo "ngspice's vlnggen script not found"; exit 1; }
	@mkdir -p $(@D)
	cd $(@D) && ngspice $(VLNGGEN) -- --timescale 1ns/1ps -DFUNCTIONAL -DUNIT_DELAY= \
		$(abspath rtl/gunsol_cosim.v) $(abspath rtl/gunsol_encoder.sv) $(KIT_MODELS) > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	@test -s $@

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $<
	@test -s $@

# A Tcl error leaves no GDS behind. LVS compares each drawn block with the schematics below it,
# so those netlists come along. A GDS is remade only when its script or the shared primitives
# change, so that a run reading it is never left without it by another make. `drawn` makes the
# drawings alone, for a layout that is meant to fail LVS; `layout` adds the netlists that are
# extracted from them, which need LVS to pass.
drawn: build/layout/gunsol_comparator_array.gds build/xschem/gunsol_comparator.spice \
	build/layout/gunsol_frontend.gds build/xschem/gunsol_ladder.spice \
	build/xschem/gunsol_preamp.spice build/xschem/gunsol_interp.spice \
	build/layout/gunsol_pdshift.gds build/xschem/gunsol_pdshift.spice \
	build/layout/gunsol_clkgen.gds build/xschem/gunsol_clkgen.spice \
	build/layout/gunsol_bias.gds build/xschem/gunsol_bias.spice

layout: drawn build/layout/gunsol_frontend_merged.spice build/layout/gunsol_bias_merged.spice \
	build/layout/gunsol_comparator_array_extracted.spice

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1
	@test -s $@ || { grep -i error $(@D)/$*.log; exit 1; }

# Magic's netlist of a drawn block, written by signoff's LVS match into build/extracted.
# $(call extract,CONFIG,CELL) in a recipe; the match fails on a layout that does not pass LVS.
extract = signoff extract signoff/$(1).toml $(2) > $(@D)/$(2)_extract.log 2>&1 \
	|| { cat $(@D)/$(2)_extract.log; exit 1; }

# The converter's benches simulate the frontend and the bias as Magic extracts them, with the
# parallel fingers of each transistor merged into one device with m and mult: the same nets,
# capacitors, widths and junctions, at a third of the frontend's devices and 40 of the bias's 75
# (doc/runtime.md). The blocks' own configurations keep every finger.
FRONTEND_SCHEMATICS := spice/gunsol_frontend.spice build/xschem/gunsol_ladder.spice \
	build/xschem/gunsol_preamp.spice build/xschem/gunsol_interp.spice
build/layout/gunsol_frontend_merged.spice: $(FRONTEND_SCHEMATICS)
build/layout/gunsol_bias_merged.spice: build/xschem/gunsol_bias.spice
build/layout/gunsol_%_merged.spice: build/layout/gunsol_%.gds layout/merge_fingers.tcl signoff/gunsol_%.toml
	$(call extract,gunsol_$*,gunsol_$*)
	tclsh layout/merge_fingers.tcl build/extracted/gunsol_$*.spice $@

# The clock generator's own bench loads CLKC with the array as Magic extracts it
ARRAY_SCHEMATICS := spice/gunsol_comparator_array.spice build/xschem/gunsol_comparator.spice
build/layout/gunsol_comparator_array_extracted.spice: build/layout/gunsol_comparator_array.gds $(ARRAY_SCHEMATICS) \
	signoff/gunsol_array.toml
	$(call extract,gunsol_array,gunsol_comparator_array)
	cp build/extracted/gunsol_comparator_array.spice $@

# The frontend's picture has the array abutted above it: the frontend's top edge (y = 37.0 um) on
# the array's bottom edge (y = -5.2 um), at the same x. The support blocks stand side by side.
layout-png: layout
	$(PYTHON_EXE) layout/plot.py doc/comparator_array.png 1400 build/layout/gunsol_comparator_array.gds
	$(PYTHON_EXE) layout/plot.py doc/frontend.png 1000 build/layout/gunsol_frontend.gds build/layout/gunsol_comparator_array.gds@0,42.2
	$(PYTHON_EXE) layout/plot.py doc/support_blocks.png 900 build/layout/gunsol_bias.gds \
		build/layout/gunsol_pdshift.gds@72,0 build/layout/gunsol_clkgen.gds@86,0

# Datasheet plots from one signoff run. A plot can take its runs from another folder, for example
# make plots LINEARITY_RUN=build/mismatch/ramp, and PLOTS picks the plots to redraw.
PLOT_RUN ?= build/signoff/gunsol
PLOTS ?= linearity sine wake transitions
plot_run_linearity = $(or $(LINEARITY_RUN),$(PLOT_RUN))
plot_run_sine = $(or $(SINE_RUN),$(PLOT_RUN))
plot_run_wake = $(or $(WAKE_RUN),$(PLOT_RUN))
plot_run_transitions = $(or $(TRANSITIONS_RUN),$(PLOT_RUN))

plots: plot-tools
	tclsh post/datasheet_plots.tcl doc $(foreach plot,$(PLOTS),$(plot)=$(plot_run_$(plot)))

plot-tools:
	@command -v gnuplot > /dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }

test: all plot-tools
	tclsh tests/all.tcl

clean:
	rm -rf build

# Crossings, outside CI: each block's shortest bench where the specification's ranges cross.
# Every run keeps its own folder and printout in build/crossings, and a run that misses a row
# or fails is recorded there with its exit status instead of stopping the others.
CONFIG := signoff/gunsol.toml
PASSIVES := signoff/crossings/gunsol_passives.toml
BLOCK_BENCHES := frontend bias_start comparator codes

crossing_ss_hot := $(CONFIG) --corner ss_cold --at temp=125
crossing_ff_cold_low := $(CONFIG) --corner ff_hot --at temp=-40 --at vdd=1.62 --at vddd=1.62
crossing_vdda_high := $(CONFIG) --corner tt --at vdd=1.98 --at vddd=1.62
crossing_vddd_high := $(CONFIG) --corner tt --at vdd=1.62 --at vddd=1.98
crossing_ss_cold_res_low := $(PASSIVES) --corner ss_cold_res_low
crossing_ff_hot_res_high := $(PASSIVES) --corner ff_hot_res_high
crossing_vcm_low := $(CONFIG) --corner tt,ss_cold,ff_hot --at vcm=1.05
crossing_vcm_high := $(CONFIG) --corner tt,ss_cold,ff_hot --at vcm=1.15

# VCM reaches only the benches that take the input common mode
crossing_benches_vcm_low := frontend codes
crossing_benches_vcm_high := frontend codes
crossing_benches_vdda_high := $(BLOCK_BENCHES) pd
crossing_benches_vddd_high := $(BLOCK_BENCHES) pd

# The bias settles slowest at ss and 125 C, so the whole converter's wake runs there too
crossing_benches_ss_hot := $(BLOCK_BENCHES) wake

CROSSINGS := ss_hot ff_cold_low vdda_high vddd_high ss_cold_res_low ff_hot_res_high vcm_low vcm_high
crossing_benches = $(or $(crossing_benches_$(1)),$(BLOCK_BENCHES))

define crossing_run
build/crossings/$(1)/$(2).log: all
	@mkdir -p $$(@D)
	signoff sim $$(crossing_$(1)) $(2) -j 1 --out build/crossings/$(1)/$(2) > $$@ 2>&1; echo "exit status $$$$?" >> $$@
CROSSING_LOGS += build/crossings/$(1)/$(2).log
endef
$(foreach c,$(CROSSINGS),$(foreach b,$(call crossing_benches,$(c)),$(eval $(call crossing_run,$(c),$(b)))))

.PHONY: crossings mismatch
crossings: $(CROSSING_LOGS)
	@grep -H -e 'missed' -e 'not measured' -e 'exit status [1-9]' $(CROSSING_LOGS) || echo "every crossing run met its rows"

# Mismatch, outside CI: 30 fixed-seed samples of the 200 MS/s ramp and 10 of the wake at tt.
# fclk_mhz is set so that the stretch row at 250 MS/s does not double the ramp runs.
mismatch: all
	@mkdir -p build/mismatch
	signoff sim $(CONFIG) ramp --corner tt --samples 30 --at fclk_mhz=200 --out build/mismatch/ramp > build/mismatch/ramp.log 2>&1; echo "exit status $$?" >> build/mismatch/ramp.log
	signoff sim $(CONFIG) wake --corner tt --samples 10 --out build/mismatch/wake > build/mismatch/wake.log 2>&1; echo "exit status $$?" >> build/mismatch/wake.log
	@cat build/mismatch/ramp.log build/mismatch/wake.log

# Test-mode ramp of the transistor converter through trip points 5 and 6, outside CI, once as
# drawn and once with comparator 5 planted 70 mV late. Each run builds and simulates in its own
# copy of the tree, so that the planted fault never reaches this one, and the tester then reads
# its record. Run both at once with make -j 2 tester-ramp.
TESTER_RAMP := build/tester_ramp
TESTER_RAMP_FAULT := tests/faults/comparator5_late.patch

.PHONY: tester-ramp
tester-ramp: $(TESTER_RAMP)/drawn.log $(TESTER_RAMP)/late.log
	@for run in drawn late; do echo "== $$run"; cat $(TESTER_RAMP)/$$run.log; done

$(TESTER_RAMP)/%.log: FORCE
	rm -rf $(TESTER_RAMP)/$* && mkdir -p $(TESTER_RAMP)/$*/tree
	rsync -a --exclude /build --exclude .git ./ $(TESTER_RAMP)/$*/tree/
	$(if $(filter late,$*),patch -p1 -d $(TESTER_RAMP)/$*/tree < $(TESTER_RAMP_FAULT))
	$(MAKE) -C $(TESTER_RAMP)/$*/tree netlists cosim layout
	cd $(TESTER_RAMP)/$*/tree && signoff sim signoff/extra/testmode_ramp.toml testmode_ramp --corner tt -j 1 \
		--out ../run > ../signoff.log 2>&1; echo "signoff exit status $$?" >> ../signoff.log
	{ cat $(TESTER_RAMP)/$*/signoff.log; echo "-- tester"; \
	  tclsh post/tester.tcl $(TESTER_RAMP)/$*/run/spec/testmode_ramp/tt/tester_record.txt 2>&1; \
	  echo "tester exit status $$?"; } > $@

.PHONY: FORCE
FORCE:
