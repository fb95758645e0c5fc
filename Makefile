CELLS := inj_net sw_array int_caps ota bias
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
CORNER ?= tt
BENCH ?= detect_fast

.PHONY: all deps netlist rtl layout layout-png sim signoff test clean

all: deps netlist rtl layout

deps: build/.deps

build/.deps:
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy scipy
	@touch $@

netlist: $(NETLISTS)

# sw_array places five copies of sw_cell, found through the library path
build/netlist/sw_array.spice: cells/sw_cell.sch cells/sw_cell.sym

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o build/netlist -N $*.spice $<
	@test -s $@
	@! grep -q 'IS MISSING' $@

LAYOUTS := int_caps ota

layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic runs in a folder of its own for each block, since it leaves files where it runs
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/$< > magic.log 2>&1 < /dev/null
	@test -s build/layout/$*/$*.gds
	mv build/layout/$*/$*.gds $@

# layout pictures for the README, committed; PYTHON_EXE has the klayout module
layout-png: layout
	for cell in $(LAYOUTS); do $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/img/$$cell.png --width 900; done

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# one bench at one corner
sim: all
	signoff sim signoff/skewdet.toml $(BENCH) --corner $(CORNER)

signoff: all
	signoff run signoff/skewdet.toml

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
