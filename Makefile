# GALIA receiver front end

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

RANGE ?= fast
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.2
FAST := $(if $(filter fast turbo,$(RANGE)),1,0)
TURBO := $(if $(filter turbo,$(RANGE)),1,0)
IPP ?= $(if $(filter turbo,$(RANGE)),40e-6,$(if $(filter fast,$(RANGE)),20e-6,4e-6))
RUN := build/sim/$(RANGE)-$(CORNER)-$(TEMP)C-$(VDD)V

# A process alone (ss, ff) takes the passives of its corners in the limits;
# TEMP and VDD then set the case. SCHEMATIC=1 runs the schematic core, as
# does a tree where make extract has not run yet.
CORNER_NAME := $(if $(filter ss ff,$(CORNER)),$(CORNER)_cold,$(CORNER))
EXTRACTED := build/extracted/galia_core.spice
SCHEMATIC ?= $(if $(wildcard $(EXTRACTED)),0,1)
CORE_VARS := $(if $(filter 1,$(SCHEMATIC)),-D core_layout= -D core_netlist=)
CORE_NAME := $(if $(filter 1,$(SCHEMATIC)),schematic core,extracted core ($(EXTRACTED)))
CASE := --corner $(CORNER_NAME) --at temp=$(TEMP) --at vdd=$(VDD) --at fast=$(FAST) --at turbo=$(TURBO)

CELLS := galia_tia galia_rcf galia_vgen galia_pa galia_buf galia_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice) build/xschem/galia_core.spice build/ctrl/galia_ctrl.spice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

# the control logic: its RTL through the stock ORFS flow, and the routed netlist
export FLOW_HOME ?= /opt/orfs/flow
FLOW_FINAL := build/flow/results/ihp-sg13g2/galia_ctrl/base/6_final.v
# the flow's own files, not the scripts in flow/tools that read its results
FLOW_SOURCES := rtl/galia_ctrl.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)

.PHONY: all netlists ctrl stimulus sim noise test layout extract layout-plot model model-fit model-check datasheet datasheet-operating datasheet-plots signoff-schematic trim-ends clean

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
	tclsh flow/tools/ctrl_spice.tcl $(FLOW_FINAL) build/ctrl/galia_ctrl.spice

$(FLOW_FINAL): $(FLOW_SOURCES)
	rm -rf build/flow
	tclsh flow/run.tcl build/flow

# the routed control logic as SPICE of the kit's cells, which galia_rx instances
build/ctrl/galia_ctrl.spice: $(FLOW_FINAL) flow/tools/ctrl_spice.tcl
	tclsh flow/tools/ctrl_spice.tcl $< $@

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
	tclsh layout/tools/overlap.tcl build/magic/galia_core.spice build/extracted/galia_core_unmerged.spice
	tclsh layout/tools/merge.tcl build/extracted/galia_core_unmerged.spice $(EXTRACTED)

# regenerate the committed layout picture
layout-plot: layout
	$$PYTHON_EXE doc/tools/layout_plot.py build/layout/galia_core.gds doc/galia_core_layout.png

# regenerate the committed PRBS7 stimulus
stimulus:
	tclsh tools/prbs.tcl spice

# whole receiver on PRBS7 at one case, through signoff's bench and bit checker
sim: netlists model
	@echo "sim: $(RANGE) at $(CORNER_NAME) process, $(TEMP) C, $(VDD) V, $(IPP) A p-p, on the $(CORE_NAME)"
	signoff sim $(CORE_VARS) signoff/galia.toml prbs $(CASE) --at ipp=$(IPP) --samples 0 -j 1 --out $(RUN)/prbs

# input-referred noise at one case, through signoff's bench and integrator
noise: netlists model
	@echo "noise: $(RANGE) at $(CORNER_NAME) process, $(TEMP) C, $(VDD) V, on the $(CORE_NAME)"
	signoff sim $(CORE_VARS) signoff/galia.toml noise $(CASE) --samples 0 -j 1 --out $(RUN)/noise

# product code tests, the model's among them
test: model
	tclsh tests/run.tcl

# datasheet from the latest runs under build/signoff; DATASHEET_RUN names the
# whole-receiver run, SCHEMATIC_RUN the schematic-core one, and
# DATASHEET_OPTIONS passes more options to the generator
datasheet: build/datasheet/operating/figures.csv
	@test -f build/magic/galia_core.spice || { echo "make datasheet: no build/magic/galia_core.spice, run make extract first"; exit 1; }
	tclsh doc/tools/datasheet.tcl $(if $(DATASHEET_RUN),-extracted-run "$(DATASHEET_RUN)") $(if $(SCHEMATIC_RUN),-schematic-run "$(SCHEMATIC_RUN)") $(DATASHEET_OPTIONS)

# every spec row on the schematic core, for the schematic column of the
# results; the tree must hold no uncommitted change, and the commit goes
# beside the run, since signoff records none
signoff-schematic: netlists model
	@commit=$$(tclsh tools/provenance.tcl commit) || exit 1; \
	status=0; \
	signoff run -D core_layout= -D core_netlist= --only spec --out build/signoff/galia-schematic signoff/galia.toml || status=$$?; \
	tclsh tools/provenance.tcl record build/signoff/galia-schematic -expect $$commit || exit 1; \
	exit $$status

# TIA operating points of the hand noise model, signoff sim of the tia_op
# bench on the schematic core at every corner
datasheet-operating: build/datasheet/operating/figures.csv

build/datasheet/operating/figures.csv: bench/tia_op.spice bench/inputs.inc doc/tools/operating.tcl $(NETLISTS) build/model/galia_rx.osdi spice/galia_rx.spice spice/galia_core.spice spice/photodiode.spice signoff/galia.toml signoff/galia.limits.toml
	tclsh doc/tools/operating.tcl

# the datasheet's plots, from their own runs at tt on the extracted core
datasheet-plots: netlists
	@test -f $(EXTRACTED) || { echo "make datasheet-plots: run make layout extract first"; exit 1; }
	tclsh doc/tools/datasheet_plots.tcl

# compile the receiver model for ngspice
model: build/model/galia_rx.osdi

build/model/galia_rx.osdi: model/galia_rx.va
	@mkdir -p build/model
	openvaf $< -o $@

# fit the model at one corner and keep its parameters under build/model; the
# rows put model_fit at two points, FAST and TURBO, and one run writes every
# range's parameters, so the FAST point alone is run
model-fit: model extract
	signoff sim signoff/galia.toml model_fit --corner $(CORNER) --at fast=1 --at turbo=0
	@set -- build/signoff/galia.sim.model_fit/spec/model_fit/$(CORNER)_*/galia_rx_params.spice; \
	[ $$# -eq 1 ] && [ -f "$$1" ] || { echo "model-fit: the run at $(CORNER) left no parameter file"; exit 1; }; \
	cp "$$1" build/model/galia_rx_$(CORNER).spice && echo "model-fit: wrote build/model/galia_rx_$(CORNER).spice"

# the model on PRBS15 with the receiver's noise at every corner, and the
# smallest error-free current, recorded in doc/model_check.rst
MODEL_JOBS ?= 3
model-check: model extract
	tclsh model/tools/model_check.tcl -j $(MODEL_JOBS)

# every bench of the locked rows at the trim's end codes, at ss_cold and
# ff_hot, one run each, under build/trim-ends (recorded in doc/trim_ends.rst)
TRIM_ENDS := --corner ss_cold,ff_hot --at trim=0,15 --samples 0
TRIM_JOBS ?= 2
trim-ends: netlists model
	@mkdir -p build/trim-ends
	signoff sim signoff/galia.toml bias_start $(TRIM_ENDS) --at ramp_us=0,10 -j $(TRIM_JOBS) --out build/trim-ends/bias_start | tee build/trim-ends/bias_start.log
	signoff sim signoff/galia.toml powerdown $(TRIM_ENDS) --at turbo=0 -j $(TRIM_JOBS) --out build/trim-ends/powerdown | tee build/trim-ends/powerdown.log
	signoff sim signoff/galia.toml tia_loop $(TRIM_ENDS) --at turbo=0 --at fast=1,0 --at idc=0,200e-6 -j $(TRIM_JOBS) --out build/trim-ends/tia_loop | tee build/trim-ends/tia_loop.log
	signoff sim signoff/galia.toml replica_loop $(TRIM_ENDS) --at turbo=0 --at fast=1,0 -j $(TRIM_JOBS) --out build/trim-ends/replica_loop | tee build/trim-ends/replica_loop.log
	signoff sim signoff/galia.toml noise $(TRIM_ENDS) --at turbo=0 --at fast=1,0 -j $(TRIM_JOBS) --out build/trim-ends/noise | tee build/trim-ends/noise.log
	signoff sim signoff/galia.toml model_fit $(TRIM_ENDS) --at turbo=0 --at fast=1 -j $(TRIM_JOBS) --out build/trim-ends/model_fit | tee build/trim-ends/model_fit.log
	signoff sim signoff/galia.toml prbs $(TRIM_ENDS) --at turbo=0 --at fast=1 --at ipp=20e-6,200e-6,400e-6 -j $(TRIM_JOBS) --out build/trim-ends/prbs_fast | tee build/trim-ends/prbs_fast.log
	signoff sim signoff/galia.toml prbs $(TRIM_ENDS) --at turbo=0 --at fast=0 --at ipp=4e-6 -j $(TRIM_JOBS) --out build/trim-ends/prbs_slow | tee build/trim-ends/prbs_slow.log

clean:
	rm -rf build
