PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= typical

CELLS := vco bias_startup pfd charge_pump loop_filter divider clock_buffer
NETLISTS := $(CELLS:%=build/cells/%.spice)

corner_name = $(or $(filter typical slow fast,$(1)),$(if $(filter tt,$(1)),typical),$(if $(filter ss,$(1)),slow),$(if $(filter ff,$(1)),fast),$(error unknown corner $(1)))

.PHONY: all pdk netlist split crossings vco loop plots test check ring-layout model logic supply-steps datasheet clean

all: netlist

pdk:
	@test -f $(XSCHEMRC) || { echo "PDK_ROOT=$(PDK_ROOT) holds no sky130A kit (no $(XSCHEMRC)); set PDK_ROOT"; exit 1; }

netlist: pdk $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/cells/%.spice: cells/%.sch | pdk
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $< > build/cells/$*.log 2>&1
	@test -s $@ || { cat build/cells/$*.log; echo "no netlist for $*"; exit 1; }

vco: netlist split
	signoff sim signoff/pll.toml tuning --corner $(call corner_name,$(CORNER))

# whole transistor acquisition, outside CI; about two hours at typical
loop: netlist split
	tclsh benches/loop/acquisition.tcl $(call corner_name,$(CORNER))

# the committed plot is made from the last typical acquisition
LOOP_RUN := build/loop/typical

# the phase-noise plot is made from the last typical model run
NOISE_RUN := build/signoff/pll.sim.model/spec/model/typical/jitter

# the tuning curves are plotted from the tuning bench's runs of the last make check
TUNING_RUN := build/signoff/pll/spec/tuning

plots:
	@for corner in typical slow fast; do test -s $(TUNING_RUN)/$$corner/tuning_curves.csv || \
		{ echo "plots: no tuning curves at $$corner; run make check first"; exit 1; }; done
	$(PYTHON) -m model.plot_tuning doc/plots/tuning_curves.png $(foreach corner,typical slow fast,$(corner)=$(TUNING_RUN)/$(corner)/tuning_curves.csv)
	@test -s $(LOOP_RUN)/acquisition.txt || { echo "plots: run make loop CORNER=typical first"; exit 1; }
	@test -s $(NOISE_RUN)/phase_noise.csv || { echo "plots: run make model CORNER=typical first"; exit 1; }
	$(PYTHON) -m model.plot_lock $(LOOP_RUN)/acquisition.txt doc/plots/lock_typical.png --vctrl 'v(xpll.vctrl)' \
		--n 14 --title 'acquisition at N = 14, typical corner, schematic (make loop)'
	$(PYTHON) -m model.plot_phase_noise $(NOISE_RUN)/phase_noise.csv doc/plots/phase_noise_typical.png \
		--run "model bench at typical (make model) at commit $$(git rev-parse --short HEAD)"

# the ring steps of a 5% supply drop for the logic bench's supply-step cases, from the tuning bench at
# three corners (about 20 minutes); regenerates tests/cases/supply_steps.json
SUPPLY_RUNS := build/supply_runs
supply-steps: netlist split
	@for corner in typical slow fast; do \
		signoff sim signoff/pll.toml tuning --corner $$corner || exit 1; \
		mkdir -p $(SUPPLY_RUNS)/$$corner; \
		cp build/signoff/pll.sim.tuning/spec/tuning/$$corner/command.log $(SUPPLY_RUNS)/$$corner/ || exit 1; \
	done
	$(PYTHON) -m benches.logic.supply_steps --runs $(SUPPLY_RUNS)

# the crossings of the specification's ranges that CI leaves out, run by hand before the corners close
crossings: netlist split
	tclsh benches/crossings.tcl $(if $(BENCHES),-benches "$(BENCHES)") $(if $(CROSSINGS),-crossings "$(CROSSINGS)")

test:
	$(PYTHON) -m pytest -q tests
	tclsh tests/logic/run.tcl

CONFIGURATIONS := $(wildcard signoff/*.toml)
CONFIGURATIONS := $(filter-out %.limits.toml,$(CONFIGURATIONS))

# benches at a time and ngspice processes a bench, from the cores that nproc counts (it honours taskset);
# each may be set on the command line or in the environment
CORES ?= $(shell nproc)
ifeq ($(origin SIGNOFF_BENCHES),undefined)
SIGNOFF_BENCHES := $(shell tclsh benches/lib/cores.tcl benches '$(CORES)')
endif
ifeq ($(origin SPICE_WORKERS),undefined)
SPICE_WORKERS := $(shell tclsh benches/lib/cores.tcl workers '$(CORES)')
endif
export SPICE_WORKERS

# an empty SPICE_WORKERS would leave every bench at its own count, so an unread split stops here
split:
	@tclsh benches/lib/cores.tcl check '$(SIGNOFF_BENCHES)' '$(SPICE_WORKERS)'
	@echo "benches at a time: $(SIGNOFF_BENCHES), ngspice processes a bench: $(SPICE_WORKERS)"

check: split netlist test
	status=0; for config in $(CONFIGURATIONS); do signoff run -j $(SIGNOFF_BENCHES) $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

ring-layout:
	@echo "ring-layout: the ring is not drawn yet (listed in signoff/pending)"; exit 1

model: netlist split
	signoff sim signoff/pll.toml model --corner $(call corner_name,$(CORNER))

# the bench runs the reset test too
logic:
	tclsh benches/logic/run.tcl
	@echo "logic: the OpenROAD flow of pll_control is later work (listed in signoff/pending) and was not run"

datasheet:
	@echo "datasheet: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
