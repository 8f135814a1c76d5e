PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all build layout pngs plots sim test pytest signoff review crossings memory clean

all: build layout

# generated PWL stimulus and the static common-mode fixture
build:
	$(PYTHON) -m indrx130.prbs benches/stim

# drawn blocks: each Magic script runs in a clean folder and writes CELL.gds there
LAYOUTS := indrx130_input indrx130_detect indrx130_gain indrx130_shift
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/layout/%.spice)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/channel.tcl
	rm -rf build/layout/$*.work
	mkdir -p build/layout/$*.work
	cd build/layout/$*.work && $(MAGIC) ../../../layout/$*.tcl </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s build/layout/$*.work/$*.gds || { tail -20 build/layout/$*.work/magic.log; echo "layout: no $*.gds"; exit 1; }
	cp build/layout/$*.work/$*.gds $@

# extracted netlist with each group of parallel fingers as one instance, for simulation speed
build/layout/%.spice: build/layout/%.gds rx/%.sp layout/extract.tcl layout/merge_fingers.py
	cd build/layout/$*.work && CELL=$* $(MAGIC) ../../../layout/extract.tcl </dev/null >extract.log 2>&1 || { tail -20 extract.log; exit 1; }
	test -s build/layout/$*.work/$*.fingers.spice || { tail -20 build/layout/$*.work/extract.log; echo "layout: no $*.fingers.spice"; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/layout/$*.work/$*.fingers.spice $@ --schematic rx/$*.sp

# pictures of the layouts for the docs
pngs: layout
	for cell in $(LAYOUTS); do $(PYTHON) layout/png.py build/layout/$$cell.gds doc/$$cell.png; done

# datasheet plots and generated tables from a finished sign-off folder; needs matplotlib
RUN ?= build/signoff
RUN_NAME ?=

plots:
	@test -n "$(RUN_NAME)" || { echo 'plots: name the run, e.g. make plots RUN_NAME="CI run of commit 7f94e0f"'; exit 1; }
	$(PYTHON) doc/plots.py $(RUN) --run "$(RUN_NAME)"

sim: build
	signoff sim signoff/indrx130.toml prbs --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build layout
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff

# design-review runs outside CI: R1 (shift block alone), R3 (input stage with the detector), R5
# (gain stage tail), R7 (gain stage and shifter alone) and B7 (input stage alone against input
# amplitude)
review:
	benches/review/run_cases.sh

# design-review runs outside CI: cmsweep and stress at the supply and temperature combinations
# that the five corners leave out, each in its folder under build/crossings
crossings: build layout
	benches/review/crossings.sh

# outside CI: peak resident memory and CPU time of every bench at tt, each in its folder under
# build/memory; fails if a bench reaches 1 GB
memory: build layout
	benches/review/memory.sh

clean:
	rm -rf build
