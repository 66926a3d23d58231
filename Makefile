PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
CORNER ?= tt
# the specification's commands name the slow and fast corners ss and ff
corner_name = $(or $(if $(filter ss,$(1)),ss_hot),$(if $(filter ff,$(1)),ff_cold),$(1))
SIGNOFF_CORNER_NAME := $(call corner_name,$(CORNER))
BLOCK ?= vco
PYTHON ?= python3

LEAVES := bias vco_core div2 cml2cmos outbuf mmd pfd cp lpf peakdet
SCHEMATICS := $(wildcard $(LEAVES:%=cells/%.sch))
NETLISTS := $(SCHEMATICS:cells/%.sch=build/netlist/%.spice)

.PHONY: all setup netlist layout layout_image bench loop model delivered logic flow cosim_startup cosim_lock crossings test plots datasheet clean
.DELETE_ON_ERROR:

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; rm -f $@; exit 1; }

# the oscillator core drawn, checked against its schematic and extracted (capacitance only)
layout: build/layout/vco_core_merged.spice
	signoff run signoff/vco_core.toml --only drc,lvs

build/layout/vco_core.gds: layout/vco_core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -40 build/layout/magic.log; rm -f $@; exit 1; }

# Magic's own extraction, from a copy of the configuration without the merged netlist that it
# would otherwise check
build/extracted/vco_core.spice: build/layout/vco_core.gds build/netlist/vco_core.spice signoff/vco_core.toml
	sed '/^extracted = /d; /^\[\[fault\]\]/,$$d' signoff/vco_core.toml > build/layout/extract.toml
	signoff extract build/layout/extract.toml vco_core

# the netlist that the benches simulate: the extraction with its parallel fingers merged
build/layout/vco_core_merged.spice: build/extracted/vco_core.spice ventankpll/merge.py
	$(PYTHON) -m ventankpll.merge $< $@

# the committed picture of the drawn core
layout_image: build/layout/vco_core.gds
	$(PYTHON_EXE) layout/render.py build/layout/vco_core.gds doc/img/vco_core_layout.png

setup: build/setup.done

build/setup.done: pyproject.toml Makefile
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q -e '.[test,plots]'
	@touch $@

bench: setup netlist build/layout/vco_core_merged.spice
	signoff sim signoff/ventankpll.toml $(BLOCK) --corner $(SIGNOFF_CORNER_NAME)

# the whole loop on transistors for 40 reference cycles from a 0.3 ns phase error, in the band and at the amp
# code where the logic lands; a plain run, because signoff sim would hold this start to the 500 ps start row
loop: setup netlist build/layout/vco_core_merged.spice
	$(PYTHON) benches/loop.py --corner $(SIGNOFF_CORNER_NAME) --start lock --transistor-cycles 40 --lock-error-ps 300

model: setup netlist build/layout/vco_core_merged.spice
	$(PYTHON) benches/model.py --corner $(SIGNOFF_CORNER_NAME)

# the delivered model: the model bench at every corner, its tables copied into the package and
# behavioural/pll_core_corners.svh written from them
DELIVERED_JOBS ?= 3
# sim also judges the rows, and some of the fractional mode's stand unmet on signoff/pending, so its status is left to
# collect, which refuses a corner whose model bench wrote no table
delivered: setup netlist build/layout/vco_core_merged.spice
	-signoff sim signoff/ventankpll.toml model --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --out build/sim_model -j $(DELIVERED_JOBS)
	$(PYTHON) -m ventankpll.corners collect build/sim_model/spec/model

logic: setup
	$(PYTHON) benches/logic.py
	$(PYTHON) flow/run.py

# the stock OpenROAD flow of pll_ctrl alone, routed in build/flow
flow:
	$(PYTHON) flow/run.py

# the start-up on transistors with pll_ctrl through d_cosim, as two runs side by side: reset to the band
# search, and the search's first two steps from the start of BAND at amp code COSIM_AMP (the block
# measurements' code when empty)
COSIM_AMP ?=
MODES_OUT := build/modes
cosim_startup: setup netlist build/layout/vco_core_merged.spice
	@mkdir -p $(MODES_OUT)
	$(PYTHON) benches/modes.py search --corner $(SIGNOFF_CORNER_NAME) $(if $(COSIM_AMP),--amp $(COSIM_AMP)) \
	  > $(MODES_OUT)/search_$(SIGNOFF_CORNER_NAME).out & search=$$!; \
	$(PYTHON) benches/modes.py startup --corner $(SIGNOFF_CORNER_NAME) > $(MODES_OUT)/startup_$(SIGNOFF_CORNER_NAME).out; \
	status=$$?; wait $$search || status=1; \
	cat $(MODES_OUT)/startup_$(SIGNOFF_CORNER_NAME).out $(MODES_OUT)/search_$(SIGNOFF_CORNER_NAME).out; exit $$status

# the loop on transistors started in lock, with pll_ctrl in TRACK until it raises lock
cosim_lock: setup netlist build/layout/vco_core_merged.spice
	$(PYTHON) benches/modes.py lock --corner $(SIGNOFF_CORNER_NAME)

# every block bench once at the specification's crossings, recorded in doc/crossings.md
CROSSING_BENCHES := bias peak div buf pfd_cp cp_rail vco bank drift
CROSSING_JOBS ?= 2
CROSSINGS_COMMAND = signoff sim signoff/ventankpll.toml $(CROSSING_BENCHES) --corner ss_cold,ff_hot --out build/crossings -j $(CROSSING_JOBS)
crossings: setup netlist
	$(CROSSINGS_COMMAND)
	$(PYTHON) doc/crossings.py build/crossings '$(CROSSINGS_COMMAND)' > build/crossings.md
	mv build/crossings.md doc/crossings.md

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# the last sign-off runs, or others named by RUN and CORE_RUN
RUN ?= build/signoff/ventankpll
CORE_RUN ?= build/signoff/vco_core

plots: setup
	$(PYTHON) doc/plots.py $(RUN)

doc/img/block_diagram.png: doc/diagram.py | setup
	$(PYTHON) doc/diagram.py $@

# a run without its own provenance.txt needs its commit and command given, for example
# RUN_COMMIT=HASH RUN_COMMAND='signoff run signoff/ventankpll.toml', and the same for the core as CORE_COMMIT, CORE_COMMAND
datasheet: plots doc/img/block_diagram.png
	$(PYTHON) doc/datasheet.py --run $(RUN) --core-run $(CORE_RUN) \
	  --commit '$(RUN_COMMIT)' --command '$(RUN_COMMAND)' \
	  --core-commit '$(CORE_COMMIT)' --core-command '$(CORE_COMMAND)'
