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
NETLISTS := $(CELLS:%=build/xschem/%.spice) build/xschem/galia_core.spice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists stimulus sim noise test layout extract layout-plot model model-fit model-check datasheet clean

all: netlists

netlists: $(NETLISTS)

# netlist one leaf cell from its schematic
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# the core's own netlist with its leaf cells, for the layout match
build/xschem/galia_core.spice: spice/galia_core.spice build/xschem/galia_tia.spice build/xschem/galia_rcf.spice build/xschem/galia_pa.spice
	cat $^ > $@

# draw the core in Magic, .mag and GDS under build/layout
layout: build/layout/galia_core.gds

build/layout/galia_core.gds: layout/galia_core.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/galia_core.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q "core drawn" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }

# match the layout against the netlist, extract its capacitance, and keep the
# kit's gate overlap on its devices
extract: layout netlists
	signoff extract -D core_netlist= --to build/magic signoff/galia_core.toml galia_core
	@mkdir -p build/extracted
	tclsh tools/overlap.tcl build/magic/galia_core.spice build/extracted/galia_core_overlap.spice

# regenerate the committed layout picture
layout-plot: layout
	$$PYTHON_EXE tools/layout_plot.py build/layout/galia_core.gds doc/galia_core_layout.png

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

# product code tests, the model's among them
test: model
	tclsh tests/run.tcl

# compile the receiver model for ngspice
model: build/model/galia_rx.osdi

build/model/galia_rx.osdi: model/galia_rx.va
	@mkdir -p build/model
	openvaf $< -o $@

# fit the model at one corner and keep its parameters under build/model
model-fit: model extract
	signoff sim signoff/galia.toml model_fit --corner $(CORNER)
	@set -- build/signoff/galia.sim.model_fit/spec/model_fit/$(CORNER)_*/galia_rx_params.spice; \
	[ $$# -eq 1 ] && [ -f "$$1" ] || { echo "model-fit: the run at $(CORNER) left no parameter file"; exit 1; }; \
	cp "$$1" build/model/galia_rx_$(CORNER).spice && echo "model-fit: wrote build/model/galia_rx_$(CORNER).spice"

model-check datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
