# Areflip build and verification

SHELL := /bin/bash

CELLS   := tgate ota cmfb comparator bias phasegen
CORNERS := tt ss_cold ff_hot
CORNER  ?= tt
SAMPLES ?= 30
CONFIG  := signoff/areflip.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
INPUTS  := vin=-0.75,-0.21,0.09,0.62
comma   := ,

NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORE     := build/mdac/mdac.spice

.PHONY: all netlists rtl layout layout-gds known-corner sim corners mc crossings model logic datasheet check test clean

all: netlists rtl layout-gds

netlists: $(NETLISTS) $(CORE)

# xschem exits 1 without a netlist when HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# phasegen carries its channel subcircuit
build/xschem/phasegen.spice: $(wildcard xschem/phasegen_*.sch xschem/phasegen_*.sym)

# the MDAC core as one netlist, its leaf cells first, for sign-off of the drawn core
$(CORE): build/xschem/tgate.spice build/xschem/ota.spice build/xschem/cmfb.spice spice/mdac.spice
	@mkdir -p $(@D)
	cat $^ > $@

# The drawn MDAC core: Magic draws it from layout/*.tcl into build/layout, then sign-off runs DRC,
# LVS and extraction and the core's loop bench, and the MDAC benches of the converter run on the
# extracted netlist at every corner.
MAGIC := magic -dnull -noconsole -rcfile $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc

layout-gds: build/layout/mdac.gds

build/layout/mdac.gds: $(wildcard layout/*.tcl)
	@mkdir -p $(@D)
	cd $(@D) && $(MAGIC) ../../layout/mdac.tcl < /dev/null > mdac.log 2>&1 || { tail -20 mdac.log; exit 1; }
	@test -s $@

layout: all layout-gds
	signoff run signoff/mdac.toml
	set -e; for corner in $(CORNERS); do for bench in residue loop supply; do \
	  signoff sim signoff/areflip.toml $$bench --corner $$corner --samples 0 --out build/layout/sim/$$corner; \
	done; done

rtl: build/rtl/areflip_sequencer.vvp

build/rtl/areflip_sequencer.vvp: rtl/areflip_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

known-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: unknown corner '$(CORNER)'; the corners are $(CORNERS)" >&2; exit 2 ;; esac

# one corner, the four test inputs
sim: known-corner all
	signoff sim $(CONFIG) convert --corner $(CORNER) --samples 0 --at $(INPUTS) --out build/sim/$(CORNER)

# every corner, then mismatch at tt; the results files keep failures too
JOBS ?= $(shell nproc)

corners: all
	@mkdir -p results
	set -o pipefail; signoff sim $(CONFIG) convert --corner $(subst $(eval) ,$(comma),$(CORNERS)) --samples 0 \
	  --at $(INPUTS) -j $(JOBS) --out build/sim/corners 2>&1 | tee results/corners.txt

mc: all
	@mkdir -p results
	set -o pipefail; signoff sim $(CONFIG) convert --corner tt --samples $(SAMPLES) --at $(INPUTS) -j $(JOBS) \
	  --out build/sim/mc 2>&1 | tee results/mc.txt

# Each block's shortest bench once at the crossings of the ranges, which CI does not run, and
# the four conversions at the fastest of them
CROSSINGS       := ss_hot ff_hot_low ff_cold ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := tgate ota_gain loop comparator phasegen residue

crossings: all
	@mkdir -p results
	set -o pipefail; { status=0; \
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(subst $(eval) ,$(comma),$(CROSSINGS)) \
	  --samples 0 -j $(JOBS) --out build/crossings/blocks || status=1; \
	signoff sim crossings/crossings.toml convert --corner ff_cold --samples 0 --at $(INPUTS) -j $(JOBS) \
	  --out build/crossings/convert || status=1; \
	exit $$status; } 2>&1 | tee results/crossings.txt

# Model parameters from block runs on the extracted core at one corner, then the histogram test
model: known-corner all
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)

# The sequencer: its testbench around the model, the reset test and the stock OpenROAD flow
logic: rtl
	tclsh benches/logic.tcl
	tclsh flow/flow.tcl

# The datasheet from the last sign-off run in build/signoff
RUN_NAME ?= sign-off run of commit $(shell git rev-parse --short HEAD 2>/dev/null)

datasheet:
	tclsh doc/datasheet.tcl build/signoff "$(RUN_NAME)"

test:
	tclsh tests/all.tcl

check: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	tclsh tests/all.tcl || status=1; exit $$status

clean:
	rm -rf build
