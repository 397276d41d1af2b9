# Himmel-SAR build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
CONFIG := signoff/himmel_sar.toml
BENCH ?= levels
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
export PDK_ROOT PDK

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists cdac rtl build sim test clean

all: convert

build: netlists cdac rtl

# Netlist each leaf as a subcircuit
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $(abspath $<)
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

clean:
	rm -rf build
