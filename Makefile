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

.PHONY: all convert netlists cdac rtl build sim test clean

all: convert

# Convert +0.30 V once at typical and print the code
convert: build
	$(PYTHON) bench/levels.py --single 0.30

# Run one signoff bench at one corner
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

build: netlists cdac rtl layout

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

rtl: build/rtl/sar_ctrl.spice build/rtl/sar_ctrl.vvp

build/rtl/sar_ctrl.spice: rtl/sar_ctrl.sv rtl/synth.ys scripts/gates_to_spice.py
	@mkdir -p $(@D)
	ln -sf $(LIBERTY) build/rtl/typical.lib
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -s rtl/synth.ys
	$(PYTHON) scripts/gates_to_spice.py build/rtl/sar_ctrl.json $(CELL_SPICE) --top sar_ctrl > $@

# Run the logic's stock OpenROAD flow on at most FLOW_CORES cores (default 2) and time it at the slow and fast corners
.PHONY: flow
flow:
	$(PYTHON) -u bench/flow.py

# Run the measurement and logic tests
test:
	$(PYTHON) -m unittest discover -s tests -v

# Self-checking logic bench and reset test around the model
.PHONY: logic
logic:
	$(PYTHON) -u bench/logic.py

# Compile the logic for mixed-signal comparator benches
build/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Short benches at one corner (CORNER=tt|ss|ff)
RUN_MODELS := $(PDK_ROOT)/$(PDK)/libs.tech/combined
RUN_LIB_tt := tt
RUN_LIB_ss := ss
RUN_LIB_ff := ff
RUN_RESCAP_ss := high
RUN_RESCAP_ff := low
RUN_VDD_tt := 1.8
RUN_VDD_ss := 1.62
RUN_VDD_ff := 1.98
RUN_TEMP_tt := 27
RUN_TEMP_ss := -20
RUN_TEMP_ff := 85
RUN_DIR := build/bench/$(CORNER)$(if $(VDD),_$(VDD)V)$(if $(TEMP),_$(TEMP)C)$(if $(RESCAP),_rc_$(RESCAP))

# A crossing keeps the corner's process and moves supply, temperature or passives (VDD=, TEMP=, RESCAP=)
RUN_SUPPLY = $(or $(VDD),$(RUN_VDD_$(CORNER)))
RUN_HEAT = $(or $(TEMP),$(RUN_TEMP_$(CORNER)))
RUN_PASSIVES = $(or $(RESCAP),$(RUN_RESCAP_$(CORNER)))

# Wrap a committed deck with the corner's models and the leaf netlists, then run it
define corner_run
	@mkdir -p $(RUN_DIR)
	{ head -n 1 $(1); \
	  echo '.lib $(RUN_MODELS)/sky130.lib.spice $(RUN_LIB_$(CORNER))'; \
	  $(if $(RUN_PASSIVES),echo '.include $(RUN_MODELS)/continuous/parameters_res_$(RUN_PASSIVES).spice'; \
	  echo '.include $(RUN_MODELS)/continuous/parameters_cap_$(RUN_PASSIVES).spice';) \
	  echo '.temp $(RUN_HEAT)'; \
	  echo '.param vdd=$(RUN_SUPPLY) vref=1.2'; \
	  for leaf in $(abspath $(2)); do echo ".include $$leaf"; done; \
	  tail -n +2 $(1) | sed 's|^\.include spice/|.include $(CURDIR)/spice/|'; } > $(RUN_DIR)/$(notdir $(1))
	printf 'set num_threads=1\nset ngbehavior=hsa\n' > $(RUN_DIR)/.spiceinit
	cd $(RUN_DIR) && ngspice -b $(notdir $(1)) > $(basename $(notdir $(1))).log 2>&1 || { tail -20 $(basename $(notdir $(1))).log; exit 1; }
	@grep -E '^[a-z_0-9]+ += ' $(RUN_DIR)/$(basename $(notdir $(1))).log
endef

.PHONY: sampler-ron cdac-settle

sampler-ron: build/xschem/tg_sampler.spice
	$(call corner_run,bench/sampler_ron.sp,build/xschem/tg_sampler.spice)

cdac-settle: spice/cdac.spice build/xschem/tg_sampler.spice build/xschem/dac_switch.spice build/xschem/vcm_gen.spice build/xschem/chopper.spice
	$(call corner_run,bench/cdac_settle.sp,$(wordlist 2,5,$^))

# Write the CDAC netlist from its script; signoff compares the copy in build with the committed one
cdac: spice/cdac.spice build/cdac/cdac.spice

spice/cdac.spice: spice/cdac.py
	$(PYTHON) spice/cdac.py

build/cdac/cdac.spice: spice/cdac.py
	$(PYTHON) spice/cdac.py $@

# StrongARM dec-to-valid margin at the bit register's D pin, over process, supply, temperature and
# mismatch seeds (seed 0 is nominal). Narrow a run with, for example,
# make strongarm-margin MARGIN_RUNS=ss:1.62:-20 MARGIN_SEEDS="0 1"
MARGIN_RUNS ?= tt:1.8:27 ss:1.62:-20 ss:1.62:85 ss:1.98:-20 ss:1.98:85 ff:1.62:-20 ff:1.62:85 ff:1.98:-20 ff:1.98:85
MARGIN_SEEDS ?= 0 1 2 3
MARGIN_DIR ?= build/bench/margin

# Route capacitance on dec and valid, for a rerun with the routed loads (MARGIN_ROUTE="dec_route=7f valid_route=26f")
MARGIN_ROUTE ?= dec_route=30f valid_route=30f

.PHONY: strongarm-margin
strongarm-margin: build/xschem/strongarm.spice bench/strongarm_margin.sp
	@mkdir -p $(MARGIN_DIR)
	@printf 'set num_threads=1\nset ngbehavior=hsa\n' > $(MARGIN_DIR)/.spiceinit
	@worst=100; least_lead=100; failed=0; \
	for run in $(MARGIN_RUNS); do \
	  process=$${run%%:*}; rest=$${run#*:}; supply=$${rest%%:*}; temp=$${rest#*:}; \
	  for seed in $(MARGIN_SEEDS); do \
	    name=$$process\_$$supply\_$$temp\_$$seed; \
	    if [ $$seed = 0 ]; then lib=$$process; else lib=$${process}_mm; fi; \
	    { head -n 1 bench/strongarm_margin.sp; \
	      echo ".lib $(RUN_MODELS)/sky130.lib.spice $$lib"; \
	      echo ".option seed=$$seed"; \
	      echo ".temp $$temp"; \
	      echo ".param vdd=$$supply"; \
	      echo ".include $(CELL_SPICE)"; \
	      echo ".include $(CURDIR)/build/xschem/strongarm.spice"; \
	      tail -n +2 bench/strongarm_margin.sp | sed 's/^\.param dec_route=.*/.param $(MARGIN_ROUTE)/'; } > $(MARGIN_DIR)/$$name.sp; \
	    grep -q '^\.param $(MARGIN_ROUTE)$$' $(MARGIN_DIR)/$$name.sp || { echo "$$name: route not set"; exit 1; }; \
	    if ! (cd $(MARGIN_DIR) && ngspice -b $$name.sp > $$name.log 2>&1); then \
	      echo "$$name: ngspice failed"; tail -5 $(MARGIN_DIR)/$$name.log; failed=1; continue; fi; \
	    margin=$$(sed -n 's/^margin_ns = //p' $(MARGIN_DIR)/$$name.log); \
	    wrong=$$(sed -n 's/^wrong_captures = //p' $(MARGIN_DIR)/$$name.log); \
	    lead=$$(sed -n 's/^lead_ns = //p' $(MARGIN_DIR)/$$name.log); \
	    slews=$$(grep -E '^(dec_slew|valid_slew|latch_delay|reset_delay)_ns = ' $(MARGIN_DIR)/$$name.log | tr '\n' ' '); \
	    if [ -z "$$margin" ] || [ -z "$$wrong" ] || [ -z "$$lead" ]; then echo "$$name: no margin printed"; failed=1; continue; fi; \
	    echo "$$process $$supply V $$temp C seed $$seed: margin_ns = $$margin wrong_captures = $$wrong lead_ns = $$lead $$slews"; \
	    if [ "$$wrong" != 0 ]; then failed=1; fi; \
	    worst=$$(python3 -c "print(min($$worst, $$margin))"); \
	    least_lead=$$(python3 -c "print(min($$least_lead, $$lead))"); \
	  done; \
	done; \
	echo "worst margin_ns = $$worst"; \
	echo "least lead_ns = $$least_lead"; \
	exit $$failed

# DCIA output range and correction reach at one corner (CORNER=tt|ss|ff)
.PHONY: dcia-range
dcia-range: $(NETLISTS)
	$(call corner_run,bench/dcia_range.sp,$(NETLISTS))

# Draw the comparator core in Magic from the kit's device generators
PYTHON_EXE ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
.PHONY: layout layout-png

layout: build/layout/cmp_core.gds build/layout/bias.gds build/lvs/cmp_core.spice

build/layout/cmp_core.gds: layout/cmp_core.tcl layout/lib.tcl
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cmp_core.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	@grep '^layout:' build/layout/magic.log

# Draw the bias and the common-mode reference beside the core's cells. Their old cells go first,
# because Magic would load them and draw over them.
build/layout/bias.gds: layout/references.tcl layout/lib.tcl build/layout/cmp_core.gds
	rm -f build/layout/bias.* build/layout/vcm_gen.*
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/references.tcl < /dev/null > build/layout/references.log 2>&1 \
		|| { tail -20 build/layout/references.log; exit 1; }
	@grep '^layout:' build/layout/references.log

# LVS schematic of the drawn core: its leaves and the two levels above them
CORE_LEAVES := chopper gm1 gm2 strongarm dcia
.PHONY: core-netlist
core-netlist: build/lvs/cmp_core.spice

build/lvs/cmp_core.spice: $(CORE_LEAVES:%=build/xschem/%.spice) spice/comparator.spice spice/cmp_core.spice
	@mkdir -p $(@D)
	{ echo '* Comparator core for LVS'; cat $^; } > $@

# Pictures of the drawn core and the references
layout-png: doc/cmp_core.png doc/bias.png doc/vcm_gen.png

doc/cmp_core.png: build/layout/cmp_core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 1000

doc/bias.png doc/vcm_gen.png: doc/%.png: build/layout/bias.gds layout/png.py
	$(PYTHON_EXE) layout/png.py build/layout/$*.gds $@ 600

# Crossings the locked corners leave out, outside CI: each process at the other supply and temperature,
# and the passives against the transistors. Mismatch only on offset, two samples; results go to build/crossings/.
# recovery has its own target, recovery-crossings, which this one also runs.
CROSSINGS ?= ss:1.98:-20 ss:1.62:85 ss:1.98:85 ff:1.62:-20 ff:1.62:85 ff:1.98:-20
PASSIVE_CROSSINGS ?= ss_rc_low ff_rc_high
CROSSING_BENCHES := supply noise dcia_loop stability startup
CROSSING_JOBS ?= $(shell nproc)

.PHONY: crossings duty
crossings: build
	@mkdir -p build/crossings
	@failed=0; \
	for run in $(CROSSINGS); do \
	  process=$${run%%:*}; rest=$${run#*:}; supply=$${rest%%:*}; temp=$${rest#*:}; \
	  case $$process in ss) corner=ss_1v62_m20c ;; ff) corner=ff_1v98_85c ;; esac; \
	  name=$$process\_$$supply\_$$temp; \
	  echo "crossings: $$name"; \
	  signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner $$corner --at vdd=$$supply --at temp=$$temp \
	    --samples 0 -j $(CROSSING_JOBS) --out build/crossings/$$name > build/crossings/$$name.log 2>&1 || failed=1; \
	  signoff sim $(CONFIG) offset --corner $$corner --at vdd=$$supply --at temp=$$temp \
	    --samples 2 -j $(CROSSING_JOBS) --out build/crossings/$$name-offset > build/crossings/$$name-offset.log 2>&1 || failed=1; \
	  grep -hE '^row ' build/crossings/$$name.log build/crossings/$$name-offset.log; \
	  for bench in sampler-ron cdac-settle; do \
	    $(MAKE) --no-print-directory $$bench CORNER=$$process VDD=$$supply TEMP=$$temp || failed=1; done; \
	done; \
	for corner in $(PASSIVE_CROSSINGS); do \
	  echo "crossings: $$corner"; \
	  signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(CROSSING_JOBS) \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || failed=1; \
	  signoff sim bench/crossings.toml offset --corner $$corner --samples 2 -j $(CROSSING_JOBS) \
	    --out build/crossings/$$corner-offset > build/crossings/$$corner-offset.log 2>&1 || failed=1; \
	  grep -hE '^row ' build/crossings/$$corner.log build/crossings/$$corner-offset.log; \
	done; \
	$(MAKE) --no-print-directory strongarm-margin || failed=1; \
	$(MAKE) --no-print-directory recovery-crossings || failed=1; \
	for run in ss:low ff:high; do process=$${run%%:*}; $(MAKE) --no-print-directory sampler-ron cdac-settle \
	  CORNER=$$process RESCAP=$${run#*:} || failed=1; done; \
	exit $$failed

# Recovery at the crossings of tt, ss and ff with 1.62 and 1.98 V and -20 and 85 C, outside CI, each run on one
# core and at most CROSSING_JOBS at once; runs go to build/recovery_crossings/
RECOVERY_CROSSINGS ?= tt:1.62:-20 tt:1.62:85 tt:1.98:-20 tt:1.98:85 ss:1.62:-20 ss:1.62:85 ss:1.98:-20 ss:1.98:85 \
	ff:1.62:-20 ff:1.62:85 ff:1.98:-20 ff:1.98:85

.PHONY: recovery-crossings
recovery-crossings: build
	@mkdir -p build/recovery_crossings
	@for run in $(RECOVERY_CROSSINGS); do echo $$run; done | xargs -P $(CROSSING_JOBS) -I RUN sh -c ' \
	  run=RUN; process=$${run%%:*}; rest=$${run#*:}; supply=$${rest%%:*}; temp=$${rest#*:}; \
	  case $$process in tt) corner=tt ;; ss) corner=ss_1v62_m20c ;; ff) corner=ff_1v98_85c ;; esac; \
	  name=$$process\_$$supply\_$$temp; \
	  signoff sim $(CONFIG) recovery --corner $$corner --at vdd=$$supply --at temp=$$temp --samples 0 -j 1 \
	    --out build/recovery_crossings/$$name > build/recovery_crossings/$$name.log 2>&1; \
	  echo "$$name: $$(grep -E "^row " build/recovery_crossings/$$name.log || echo no row printed)"'
	@failed=0; for run in $(RECOVERY_CROSSINGS); do \
	  name=$$(echo $$run | sed 's/:/_/g'); \
	  grep -q '^row recovery, met ' build/recovery_crossings/$$name.log 2>/dev/null || { echo "$$name: not met"; failed=1; }; \
	done; exit $$failed

# The whole converter from a reset of the logic and the DCIA on the drawn core at ff, outside CI; runs go to
# build/reset_levels/
.PHONY: reset-levels
reset-levels: build
	signoff sim bench/reset_levels.toml reset_levels --corner ff_1v98_85c -j $(CROSSING_JOBS) --out build/reset_levels

# The settled offset over thirty samples at ss with the converter's decap, then the worst three again with the
# fold reset's prst gates at vss, outside CI; runs go to build/offset_spread/
.PHONY: offset-spread
offset-spread: build
	@mkdir -p build/offset_spread
	@failed=0; \
	signoff sim bench/offset_spread.toml offset_spread --corner ss_1v62_m20c --samples 30 -j $(CROSSING_JOBS) \
	  --out build/offset_spread/run > build/offset_spread/run.log 2>&1 || failed=1; \
	grep -E '^row ' build/offset_spread/run.log || { echo "offset-spread: no row printed"; failed=1; }; \
	$(PYTHON) -u bench/offset_reset_share.py build/offset_spread/run --decap --worst 3 -j $(CROSSING_JOBS) || failed=1; \
	exit $$failed

# The offset loop at the ends of the clock's duty range, outside CI: 55% at ss and 45% at ff
duty: build
	@mkdir -p build/duty
	@failed=0; \
	for run in ss_1v62_m20c:0.55 ff_1v98_85c:0.45; do \
	  corner=$${run%%:*}; duty=$${run#*:}; \
	  echo "duty: offset at $$corner, duty $$duty"; \
	  signoff sim $(CONFIG) offset --corner $$corner --at duty=$$duty -j $(CROSSING_JOBS) \
	    --out build/duty/$$corner > build/duty/$$corner.log 2>&1 || failed=1; \
	  grep -E '^row |mismatch' build/duty/$$corner.log; \
	done; \
	exit $$failed

# Block fits of the model at one corner outside signoff, on the schematic leaves (CORNER=tt|ss|ff)
.PHONY: fit linearity sampler-record converter-record mismatch-figure
fit: build
	$(PYTHON) -u model/fit.py --corner $(CORNER)

# INL and DNL of the model from a 2^18-conversion sine histogram, by code in build/linearity_$(CORNER).csv
linearity: fit
	$(PYTHON) -u model/records.py linearity $(CORNER)

# A coherent clocked transistor record of the sampler against the model's sampler terms
sampler-record: fit
	$(PYTHON) -u model/records.py sampler-record $(CORNER)

# A coherent sine record of the whole converter on transistors, with the drawn core extracted, against the
# model fitted at the same corner on the same netlist. A finished fit in its folder is reused.
converter-record: build
	signoff extract $(CONFIG) cmp_core
	$(PYTHON) -u model/records.py converter-record $(CORNER)

# The model's SNDR with the MIM mismatch of the kit's separate model file, from the fits of one corner's
# model bench (MODEL_RUN=its spec/model folder, CORNER_NAME=the signoff corner)
MODEL_RUN ?= build/signoff/himmel_sar/spec/model
CORNER_NAME ?= ss_1v62_m20c
mismatch-figure:
	$(PYTHON) -u model/records.py mismatch $(sort $(dir $(wildcard $(MODEL_RUN)/$(CORNER_NAME)_sample_*/fit.json)))

# Datasheet tables and plots from a finished sign-off run; the plots need matplotlib
# (make datasheet RUN_NAME="CI run of commit abc1234" SPECTRUM=tt_sample_1 LINEARITY="build/linearity_tt.csv ...")
PLOT_PYTHON ?= $(PYTHON)
RUN_ROOT ?= build/signoff
RUN_NAME ?= local run
SPECTRUM ?= tt_sample_1
LINEARITY ?= build/linearity_tt.csv build/linearity_ss.csv build/linearity_ff.csv
LINEARITY_RUN ?= make linearity
SETTLING ?= ss_1v62_m20c_sample_10
SPEC_RUN := $(RUN_ROOT)/himmel_sar/spec
.PHONY: datasheet plots
datasheet: plots
	$(PYTHON) scripts/datasheet.py $(RUN_ROOT) --run "$(RUN_NAME)"

plots:
	$(PLOT_PYTHON) scripts/plots.py levels doc/levels.png $(foreach corner,tt ss_1v62_m20c ff_1v98_85c,$(SPEC_RUN)/levels/$(corner)/levels.csv) \
		--labels tt ss ff --run "levels, $(RUN_NAME)"
	$(PLOT_PYTHON) scripts/plots.py spectrum doc/spectrum.png $(SPEC_RUN)/model/$(SPECTRUM)/codes.txt \
		--labels "model, $(SPECTRUM)" --run "model, $(RUN_NAME)"
	$(PLOT_PYTHON) scripts/plots.py settling doc/settling.png $(SPEC_RUN)/offset/$(SETTLING)/settling.csv \
		--labels "$(SETTLING)" --run "offset, $(RUN_NAME)"
	$(PLOT_PYTHON) scripts/plots.py linearity doc/linearity.png $(LINEARITY) --labels tt ss ff --run "$(LINEARITY_RUN)"
