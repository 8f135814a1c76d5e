PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all build sim test pytest signoff review clean

all: build

# generated PWL stimulus and the static common-mode fixture
build:
	$(PYTHON) -m indrx130.prbs benches/stim

sim: build
	signoff sim signoff/indrx130.toml prbs --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff

# design-review runs outside CI: R1 (shift block at four corners) and R3 (input headroom)
review:
	cd benches/review && for corner in ss_cold sf_cold fs_hot fs_cold; do \
		ngspice -b -D corner=$$corner r1_shift.sp; done
	cd benches/review && for corner in fs_hot sf_cold ss_cold; do \
		ngspice -b -D corner=$$corner r3_input_headroom.sp; done

clean:
	rm -rf build
