PYTHON := .venv/bin/python
XSCHEM ?= xschem
CORNER ?= tt
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all venv netlist reference-netlists tables map blocks lock logic flow cells crossings crossings-report test signoff clean supply-plot rejection jitter-check jitter-plots plots datasheet cores iq-split duty-sense duty-settling thr-dac thr-settling

all: netlist

# PYTHON
venv: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# NETLISTS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym xschem/sym/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || (echo "$@: no .subckt $*"; rm -f $@; exit 1)

# DESIGN
tables: venv
	$(PYTHON) -m quadrant.tables

map: tables netlist
	$(PYTHON) -m quadrant.design_map

# BENCHES
blocks: venv netlist
	@mkdir -p build/plots
	$(PYTHON) -m quadrant.bench blocks --corner $(CORNER) --plot build/plots/tuning_$(CORNER).png

lock: venv netlist
	@mkdir -p build/plots
	$(PYTHON) -m quadrant.bench loop_n10 --corner $(CORNER)
	$(PYTHON) -m quadrant.bench loop --corner $(CORNER) --plot build/plots/lock_$(CORNER).png

# Each duty comparison's balance against the pins' crossing duty at CORNER, outside CI. SENSE adds options, for
# example "--cwire 3e-16" for the wire loads doubled or "--seeds" for the mismatch bench's eight seeds.
duty-sense: venv netlist
	$(PYTHON) -m quadrant.sense balance --corner $(CORNER) $(SENSE)

# Settling of the comparator's inputs after the searches' first duty and phase steps at CORNER, outside CI
duty-settling: venv netlist
	$(PYTHON) -m quadrant.sense settling --corner $(CORNER)

# The threshold DAC's shift at every code at CORNER, the deck that the blocks bench runs, outside CI
thr-dac: venv netlist
	$(PYTHON) -m quadrant.thr transfer --corner $(CORNER)

# Settling of the comparator's inputs after a 32-code step of the threshold DAC at CORNER, outside CI
thr-settling: venv netlist
	$(PYTHON) -m quadrant.thr settling --corner $(CORNER)

# Ring ISF estimate against a transient with seeded noise currents, outside CI
jitter-check: venv netlist
	$(PYTHON) -m quadrant.jitter check --corner $(CORNER)

# Phase noise by source (estimate) at tt and at the corner with the most jitter
JITTER_CORNERS := tt ss
jitter-plots: venv netlist
	@mkdir -p build/plots
	@for corner in $(JITTER_CORNERS); do \
	  $(PYTHON) -m quadrant.bench blocks --corner $$corner --folder build/jitter/$$corner || exit 1; \
	  $(PYTHON) -m quadrant.jitter plot build/jitter/$$corner/jitter.json build/plots/phase_noise_$$corner.png || exit 1; \
	done

logic: venv
	$(PYTHON) -m quadrant.logic

# The logic through the stock OpenROAD flow, then its slack at the slow and fast Liberty
flow: venv
	$(PYTHON) -m quadrant.flow

# SUPPLY-INDUCED JITTER
# The plot shows tt and the corner where the model gives the most supply-induced jitter.
SUPPLY_WORST ?= ss
SUPPLY_RUNS := build/bench/blocks

$(SUPPLY_RUNS)/%/supply_jitter.json: venv netlist
	$(PYTHON) -m quadrant.bench blocks --corner $* --folder $(SUPPLY_RUNS)/$*

supply-plot: $(SUPPLY_RUNS)/tt/supply_jitter.json $(SUPPLY_RUNS)/$(SUPPLY_WORST)/supply_jitter.json
	@mkdir -p build/plots
	$(PYTHON) -m quadrant.supply plot $(SUPPLY_RUNS)/tt $(SUPPLY_RUNS)/$(SUPPLY_WORST) --output build/plots/supply_jitter.png

# Tail rejection from .ac against transients of the running ring at CORNER
rejection: $(SUPPLY_RUNS)/$(CORNER)/supply_jitter.json
	$(PYTHON) -m quadrant.supply rejection --corner $(CORNER) --core $(SUPPLY_RUNS)/$(CORNER)/core.json --folder build/bench/rejection/$(CORNER)

# One run of each block's own testbench at CORNER
CELL_BENCHES := vco_tuning vco_startup v2i_tail pfd_cp dividers outbuf_trim qpd_comp
cells: venv netlist
	@for bench in $(CELL_BENCHES); do echo "== $$bench"; $(PYTHON) -m quadrant.spice benches/$$bench.sp --corner $(CORNER) || exit 1; done

# Each block's shortest deck once at every crossing corner, outside CI; make -j2 runs two at once
CROSSING_CORNERS := ss_cold ff_hot_low ss_fast_passives ff_slow_passives ss_hot_high
CROSSING_BLOCKS := qpd_comp outbuf pump dividers ring tail startup tail_ring held_margin
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(CROSSING_BLOCKS:%=build/crossings/$(corner)/%.json))

crossings: venv netlist
	rm -rf build/crossings
	$(MAKE) crossings-report

crossings-report: $(CROSSING_RUNS)
	$(PYTHON) -m quadrant.crossings report --corners $(CROSSING_CORNERS)

build/crossings/%.json:
	@mkdir -p $(@D)
	$(PYTHON) -m quadrant.crossings run $(*D) $(*F)

# DATASHEET
# Plots and the figures table from a finished sign-off run, with no simulation. RUN names the run in both.
SIGNOFF_RUN ?= build/signoff/quadrant
RUN ?= sign-off run $(SIGNOFF_RUN)

plots: venv
	$(PYTHON) -m quadrant.plots --run $(SIGNOFF_RUN) --label "$(RUN)" --output doc/plots

datasheet: venv
	$(PYTHON) -m quadrant.datasheet --run $(SIGNOFF_RUN) --label "$(RUN)" --document doc/datasheet.md

# The core figures of tt, ss and ff that the loop model loads from a checkout, copied into quadrant/cores
cores: venv
	$(PYTHON) -m quadrant.core_figures --run $(SIGNOFF_RUN) --label "$(RUN)"

# The worst edge after trim of each seed at ss and tt, taken apart
iq-split: venv
	$(PYTHON) -m quadrant.iq_split --run $(SIGNOFF_RUN) --label "$(RUN)" --corners ss tt --document doc/mismatch.md

test: venv netlist
	$(PYTHON) -m pytest -q

# The netlists that tests/test_schematics.py holds each redrawn schematic to
reference-netlists: netlist
	@mkdir -p tests/cases/netlists
	@for cell in $(CELLS); do sed 's#^\*\* sch_path: .*/xschem/#** sch_path: xschem/#' build/xschem/$$cell.spice > tests/cases/netlists/$$cell.spice; done

signoff: venv netlist
	signoff run signoff/quadrant.toml

clean:
	rm -rf build

# LOGIC
RTL := $(sort $(wildcard rtl/*.sv))
RTL_LATCHES := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_*

.PHONY: rtl-check
rtl-check:
	verilator --lint-only -Wall --top-module quadrant_ctrl $(RTL)
	yosys -q -p 'read_slang $(RTL) --top quadrant_ctrl; synth -top quadrant_ctrl; check -assert; select -assert-none $(RTL_LATCHES); tee -o /dev/stdout stat'
	iverilog -g2012 -o /dev/null $(RTL)
