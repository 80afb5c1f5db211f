# ipqosc -- make targets for the reference inputs (one per laid-out cell).
# GDS, extraction output and waveforms are built under run/, never committed.
SHELL   := /bin/bash
TCLSH   ?= tclsh
IPQOSC  := $(TCLSH) bin/ipqosc
# the main job: one flow per reference input (each names its cell); a listed file that is missing is an error
INPUTS  ?= tests/cases/ref_pole.in tests/cases/ref_ccii.in tests/cases/ref_moccii.in tests/cases/ref_agc.in tests/cases/ref_osc.in
# single-input targets (table, size) take the first
INPUT   ?= $(firstword $(INPUTS))
# cell of the single-cell targets (sim, signoff, pex, sim-pex, check, tb)
CELL    ?= mosc_pole
# every cell folder with its rule files
CELLS   := $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*_size.tcl)))
JOBS    ?= 2
# the planted faults make bench runs after the flows (tests/fault.tcl: all, or <cell>/<fault> ...; empty: none)
FAULTS  ?= all
PYTHON  ?= $(shell for p in python3 /usr/bin/python3; do $$p -c 'import sympy' 2>/dev/null && { echo $$p; break; }; done)
export PDK_ROOT ?= /opt/pdk
export PDK      ?= sky130A

TB      ?= cells/$(CELL)/$(CELL)_tb-ac.spice
CORNER  ?=

.PHONY: png inputs-exist tb help all characterise converge-osc fixture-osc fixture-tuning table gmid milestone sympy size netlist views sim signoff layout drc kdrc guard lvs pex sim-pex check unmet test bench clean

help:            ## list the targets
	@grep -E '^[a-z%-]+:.*##' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t18

inputs-exist:
	@for f in $(INPUTS); do [ -f "$$f" ] || { echo "make: reference input $$f (INPUTS) does not exist"; exit 1; }; done

all: inputs-exist ## the main job: for each input of INPUTS, its cell's steps, sizing .. re-simulation, then the spec check
	@rc=0; for f in $(INPUTS); do echo "== flow $$f"; $(IPQOSC) flow $$f -j $(JOBS) || rc=1; done; exit $$rc

characterise:    ## the oscillator's full characterisation: every corner, the 20-run Monte Carlo -> cells/mosc_osc/mosc_osc_datasheet.md (CI runs the short form)
	$(IPQOSC) flow tests/cases/ref_osc.in -j $(JOBS)

converge-osc:    ## the time-step convergence test of the oscillator's transient bench at tt -> cells/mosc_osc/mosc_osc_convergence.md
	$(IPQOSC) converge mosc_osc tt -j $(JOBS)

fixture-tuning:  ## the oscillator's measured tuning points per corner (after characterise) -> tests/cases/mosc_osc_tuning.tsv (spec/milestone.in key tuning: the window and widths)
	$(IPQOSC) tuning > tests/cases/mosc_osc_tuning.tsv.tmp && mv tests/cases/mosc_osc_tuning.tsv.tmp tests/cases/mosc_osc_tuning.tsv

fixture-osc:     ## the oscillator's measured tt table (after characterise) -> tests/cases/mosc_osc_tt.tsv
	$(IPQOSC) figures mosc_osc sch tt > tests/cases/mosc_osc_tt.tsv.tmp && mv tests/cases/mosc_osc_tt.tsv.tmp tests/cases/mosc_osc_tt.tsv

table:           ## MOS-resistor table (ngspice sweeps) -> tests/cases/mosres_table.tsv
	$(IPQOSC) table $(INPUT) -j $(JOBS)

milestone:       ## first milestone: spec/milestone.md and .tsv from spec/milestone.in (k, C5, budgets, conveyor rows)
	$(IPQOSC) milestone spec/milestone.in

sympy:           ## independent sympy re-derivation of the characteristic equation, held at tests/cases/osc_points.tsv
	$(PYTHON) lib/ipqosc/sympy/osc_check.py --points tests/cases/osc_points.tsv

gmid:            ## gm/ID tables of the core devices (ngspice sweeps) -> tests/cases/gmid_<device>.tsv
	$(IPQOSC) gmid tests/cases/gmid.in -j $(JOBS)

size:            ## size the cell of INPUT (and the subcells its rule sizes): params, netlists, benches, sizing report
	$(IPQOSC) size $(INPUT)

netlist: $(addprefix netlist-,$(CELLS))  ## rewrite every cell netlist from its params
netlist-%:
	$(IPQOSC) netlist $*

views: size      ## every committed view the tool writes (params, netlists, benches, reports)

sim:             ## schematic benches of CELL at every corner (one ngspice process each) + Monte Carlo
	$(IPQOSC) sim $(CELL) sch -j $(JOBS)

layout drc kdrc guard lvs: signoff
signoff:         ## layout and sign-off of CELL: Magic DRC, KLayout DRC, guard rings, LVS (also: layout drc kdrc guard lvs)
	$(IPQOSC) signoff $(CELL)

png:             ## a picture of CELL's built layout (KLayout, the kit's layer colours) -> cells/CELL/CELL_layout.png
	@[ -f run/$(CELL)/layout/$(CELL).gds ] || { echo "make png: no layout run/$(CELL)/layout/$(CELL).gds (run: make signoff CELL=$(CELL))"; exit 1; }
	klayout -b -r lib/ipqosc/klayout/png.py -rd gds=run/$(CELL)/layout/$(CELL).gds -rd out=cells/$(CELL)/$(CELL)_layout.png -rd lyp=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp

pex:             ## C extraction of the built layout
	$(IPQOSC) pex $(CELL)

sim-pex: pex     ## extracted netlist through the same benches
	$(IPQOSC) sim $(CELL) pex -j $(JOBS)

check:           ## hold stored figures against spec/spec.tsv; print the unmet list
	$(IPQOSC) check $(CELL)

unmet:           ## print the unmet list
	$(IPQOSC) unmet

test:            ## every tcltest suite; closes with "N passed, N failed"
	$(TCLSH) tests/all.tcl

bench: inputs-exist ## per input of INPUTS: wall time, peak memory, ngspice processes and CPU-s of each stage of its cell, a line as each ngspice job ends; then each planted fault's run on a copy (tests/fault.tcl all) with its wall time and ngspice CPU-s (non-zero exit when a flow fails or a fault is not caught)
	@mkdir -p run
	@set -o pipefail; rc=0; for f in $(INPUTS); do b=$$(basename $$f .in); echo "== flow $$f"; \
	  /usr/bin/time -v -o run/bench-$$b.time $(IPQOSC) flow $$f -j $(JOBS) | grep --line-buffered -E "^stage|^  ngspice |spec check" || rc=1; \
	  grep -E 'Elapsed|Maximum resident' run/bench-$$b.time; done; \
	for x in $(FAULTS); do echo "== planted fault $$x (tests/faults/, on a copy of the tree)"; \
	  $(TCLSH) tests/fault.tcl $$x | grep --line-buffered -E "^FAULT-TIME|NOT caught|FAIL" || rc=1; done; exit $$rc

tb:              ## one committed bench by hand, e.g. make tb TB=cells/mosc_pole/mosc_pole_tb-tran.spice CORNER=ss
	$(IPQOSC) tb $(TB) $(CORNER)

clean:           ## remove run folders
	rm -rf run
