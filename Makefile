# ============================================================================
# Makefile    netlists, simulation, tests and sign-off of keitrimreceiver
# ============================================================================

CELLS   := lna_core lna_input mixer lo_buffer bias
CONFIG  := signoff/keitrimreceiver.toml
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER  ?= tt_27C_1v80
BENCH   ?= chain
PYTHON  ?= python3

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists run sim test signoff clean

all: netlists

# leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.xschem.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(@D)/$*.xschem.log)"; rm -f $@; exit 1; }

# whole receiver at typical: conversion gain and supply power
run: netlists
	signoff sim $(CONFIG) chain --corner tt_27C_1v80

# one bench at one corner
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build spec
