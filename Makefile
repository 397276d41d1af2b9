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

# Synthesise the logic and write it as the kit's transistor-level cells
LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

rtl: build/rtl/sar_ctrl.spice

build/rtl/sar_ctrl.spice: rtl/sar_ctrl.sv rtl/synth.ys scripts/gates_to_spice.py
	@mkdir -p $(@D)
	ln -sf $(LIBERTY) build/rtl/typical.lib
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -s rtl/synth.ys
	$(PYTHON) scripts/gates_to_spice.py build/rtl/sar_ctrl.json $(CELL_SPICE) --top sar_ctrl > $@

# Run the measurement and logic tests
test:
	$(PYTHON) -m unittest discover -s tests -v
