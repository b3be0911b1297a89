# GALIA receiver front end

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

RANGE ?= fast
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.2
FAST := $(if $(filter fast,$(RANGE)),1,0)
IPP ?= $(if $(filter fast,$(RANGE)),20e-6,4e-6)
BAND := $(if $(filter fast,$(RANGE)),350e6,70e6)
RUN := build/sim/$(RANGE)-$(CORNER)-$(TEMP)C-$(VDD)V

CELLS := galia_tia galia_rcf galia_vgen galia_pa galia_buf galia_bias galia_ctrl
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists stimulus sim noise test layout extract model-fit model-check datasheet clean

all: netlists

netlists: $(NETLISTS)

# netlist one leaf cell from its schematic
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# regenerate the committed PRBS7 stimulus
stimulus:
	tclsh tools/prbs.tcl spice

# whole receiver on PRBS7 at one corner
sim: netlists
	tclsh tools/runbench.tcl -bench prbs -corner $(CORNER) -temp $(TEMP) -vdd $(VDD) -param fast=$(FAST),ipp=$(IPP) -folder $(RUN)/prbs
	tclsh tools/bitcheck.tcl -raw $(RUN)/prbs/prbs.raw -range $(RANGE) -vdd $(VDD)

# input-referred noise at one corner
noise: netlists
	tclsh tools/runbench.tcl -bench noise -corner $(CORNER) -temp $(TEMP) -vdd $(VDD) -param fast=$(FAST) -folder $(RUN)/noise
	tclsh tools/noise.tcl -raw $(RUN)/noise/noise.raw -band $(BAND)

# product code tests
test:
	tclsh tests/run.tcl

layout extract model-fit model-check datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
