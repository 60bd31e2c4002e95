# ============================================================================
# Makefile    netlists, simulation, tests and sign-off of keitrimreceiver
# ============================================================================

CELLS   := lna_core lna_input mixer lo_divider bias
CONFIG  := signoff/keitrimreceiver.toml
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER  ?= tt_27C_1v80
BENCH   ?= chain
PYTHON  ?= python3

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all deps netlists model model-params run sim figures plots crossings test signoff clean

all: netlists layout extraction model

# leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.xschem.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(@D)/$*.xschem.log)"; rm -f $@; exit 1; }

# Verilog-A model, compiled for ngspice
model: build/model/keitrimreceiver.osdi

build/model/keitrimreceiver.osdi: model/keitrimreceiver.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the model's parameter sets, one file a corner, from a run that holds the
# model bench at every corner
RUN ?= build/signoff/keitrimreceiver
model-params:
	$(PYTHON) model/gather_params.py $(RUN) model/params $(CORNERS) $(if $(NAME),--name "$(NAME)")

# Python packages that the benches and tests import
deps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check "numpy>=1.24" "pytest>=7"

# whole receiver at typical: conversion gain and supply power
run: deps netlists layout extraction model
	signoff sim $(CONFIG) chain --corner tt_27C_1v80

# one bench at one corner
sim: deps netlists layout extraction model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the README's figures: each bench at each corner, one run folder each
CORNERS := tt_27C_1v80 ss_85C_1v62 ss_n40C_1v62 ff_n40C_1v98
BENCHES := chain lna_noise lna_match lna_band tank rx_noise trim model
figures: deps netlists layout extraction model
	@set -e; for b in $(BENCHES); do for c in $(CORNERS); do \
	  signoff sim $(CONFIG) $$b --corner $$c -j 1 --out build/signoff/readme_$${b}_$$c; done; done
	signoff sim $(CONFIG) offset --corner tt_27C_1v80 -j 1 --out build/signoff/readme_offset_tt_27C_1v80

# the datasheet plots in doc/, from the runs of make figures; after a whole
# run, python3 doc/plots.py build/signoff/keitrimreceiver
plots: deps
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check "matplotlib>=3.7"
	$(PYTHON) doc/plots.py

# design runs outside CI: chain, lna_noise and the model at the passive pairings that the locked corners leave out
CROSSINGS := ss_85C_1v62_highrc ss_n40C_1v62_lowrc ff_n40C_1v98_lowrc ff_85C_1v62_lowrc ff_85C_1v62_highrc
crossings: deps netlists layout extraction model
	@set -e; for b in chain lna_noise model; do for c in $(CROSSINGS); do \
	  signoff sim design/crossings.toml $$b --corner $$c -j 1 --out build/signoff/crossing_$${b}_$$c; done; done

test: deps
	$(PYTHON) -m pytest -q tests

signoff: netlists layout extraction model
	signoff run $(CONFIG)

clean:
	rm -rf build spec

# drawn lna_core, its extraction for simulation, and its picture in doc/
.PHONY: layout extraction layout-png
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DRAWN := lna_core mixer lo_divider
layout: $(DRAWN:%=build/layout/%.gds)

# signoff's full extraction with resistance, then the project's: fingers of
# one kind joined into four groups a kind, each net reduced exactly to its
# terminals (layout/reduce_extraction.py)
extraction: build/layout/lna_core_pex.spice

build/layout/lna_core_pex.spice: build/layout/lna_core.gds build/xschem/lna_core.spice layout/reduce_extraction.py
	signoff extract signoff/lna_core.toml lna_core > build/layout/lna_core.extract.log 2>&1 || { cat build/layout/lna_core.extract.log; exit 1; }
	$(PYTHON) layout/reduce_extraction.py build/extracted/lna_core.spice $@ > build/layout/lna_core_pex.log

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/$*.magic.log 2>&1
	@grep -q '^wrote $@' $(@D)/$*.magic.log || { echo "magic wrote no $@ (see $(@D)/$*.magic.log)"; rm -f $@; exit 1; }

# picture size in pixels where a cell's aspect needs other than the default
PNG_SIZE_lo_divider := 1000 560

layout-png: $(DRAWN:%=build/layout/%.gds)
	@set -e; $(foreach c,$(DRAWN),$(PYTHON_EXE) doc/layout_png.py build/layout/$(c).gds doc/$(c)_layout.png $(PNG_SIZE_$(c));)
