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

CELLS := galia_tia galia_rcf galia_vgen galia_pa galia_buf galia_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice) build/xschem/galia_core.spice build/ctrl/galia_ctrl.spice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

# the control logic: its RTL through the stock ORFS flow, and the routed netlist
export FLOW_HOME ?= /opt/orfs/flow
FLOW_FINAL := build/flow/results/ihp-sg13g2/galia_ctrl/base/6_final.v
FLOW_SOURCES := rtl/galia_ctrl.sv $(wildcard flow/*)

.PHONY: all netlists ctrl stimulus sim noise test layout extract layout-plot model model-fit model-check datasheet datasheet-operating datasheet-plots clean

all: netlists

netlists: $(NETLISTS)

# netlist one leaf cell from its schematic
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# the control logic through the stock ORFS flow into build/flow, from scratch,
# printing its violations and worst slacks; then the routed netlist as SPICE
ctrl:
	rm -rf build/flow
	tclsh flow/run.tcl build/flow
	tclsh tools/ctrl_spice.tcl $(FLOW_FINAL) build/ctrl/galia_ctrl.spice

$(FLOW_FINAL): $(FLOW_SOURCES)
	rm -rf build/flow
	tclsh flow/run.tcl build/flow

# the routed control logic as SPICE of the kit's cells, which galia_rx instances
build/ctrl/galia_ctrl.spice: $(FLOW_FINAL) tools/ctrl_spice.tcl
	tclsh tools/ctrl_spice.tcl $< $@

# the core's own netlist with its leaf cells, for the layout match
build/xschem/galia_core.spice: spice/galia_core.spice build/xschem/galia_tia.spice build/xschem/galia_rcf.spice build/xschem/galia_pa.spice
	cat $^ > $@

# draw the core in Magic, .mag and GDS under build/layout
layout: build/layout/galia_core.gds

build/layout/galia_core.gds: layout/galia_core.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/galia_core.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q "core drawn" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }

# match the layout against the netlist, extract its capacitance, keep the
# kit's gate overlap on its devices, and merge their parallel copies for the
# netlist that the configurations simulate
extract: layout netlists
	signoff extract -D core_netlist= --to build/magic signoff/galia_core.toml galia_core
	@mkdir -p build/extracted
	tclsh tools/overlap.tcl build/magic/galia_core.spice build/extracted/galia_core_unmerged.spice
	tclsh tools/merge.tcl build/extracted/galia_core_unmerged.spice build/extracted/galia_core_overlap.spice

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

# datasheet from the latest runs under build/signoff; DATASHEET_RUN names the
# whole-receiver run, SCHEMATIC_RUN the schematic-core one
datasheet: build/datasheet/operating/figures.csv
	@test -f build/magic/galia_core.spice || { echo "make datasheet: no build/magic/galia_core.spice, run make extract first"; exit 1; }
	tclsh tools/datasheet.tcl $(if $(DATASHEET_RUN),-extracted-run "$(DATASHEET_RUN)") $(if $(SCHEMATIC_RUN),-schematic-run "$(SCHEMATIC_RUN)")

# TIA operating points of the hand noise model, schematic core at every corner
datasheet-operating: build/datasheet/operating/figures.csv

build/datasheet/operating/figures.csv: bench/tia_op.spice bench/inputs.inc tools/operating.tcl $(NETLISTS) spice/galia_rx.spice spice/galia_core.spice spice/photodiode.spice
	tclsh tools/operating.tcl

# the datasheet's plots, from their own runs at tt on the extracted core
datasheet-plots: netlists
	@test -f build/extracted/galia_core_overlap.spice || { echo "make datasheet-plots: run make layout extract first"; exit 1; }
	tclsh tools/datasheet_plots.tcl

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

# the model on PRBS15 with the receiver's noise at every corner, and the
# smallest error-free current, recorded in doc/model_check.rst
MODEL_JOBS ?= 3
model-check: model extract
	tclsh tools/model_check.tcl -j $(MODEL_JOBS)

clean:
	rm -rf build
