PYTHON ?= .venv/bin/python
XSCHEM ?= xschem
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist tables test clean

all: netlist

# NETLISTS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/sym/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || (echo "$@: no .subckt $*"; rm -f $@; exit 1)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
