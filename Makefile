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

LEAVES := bias vco_core div2 cml2cmos outbuf div16 pfd cp lpf peakdet
SCHEMATICS := $(wildcard $(LEAVES:%=cells/%.sch))
NETLISTS := $(SCHEMATICS:cells/%.sch=build/netlist/%.spice)

.PHONY: all setup netlist layout layout_image bench loop model logic flow crossings test plots datasheet clean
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

# plain run, because signoff sim would hold this 0.3 ns start to the 500 ps start row of the sign-off run
loop: setup netlist build/layout/vco_core_merged.spice
	$(PYTHON) benches/loop.py --corner $(SIGNOFF_CORNER_NAME) --cycles 40 --error-ps 300

model: setup netlist build/layout/vco_core_merged.spice
	$(PYTHON) benches/model.py --corner $(SIGNOFF_CORNER_NAME)

logic: setup
	$(PYTHON) benches/logic.py
	$(PYTHON) flow/run.py

# the stock OpenROAD flow of pll_ctrl alone, routed in build/flow
flow:
	$(PYTHON) flow/run.py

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
