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

# design-review runs outside CI: R1 (shift block alone) and R3 (input stage with the detector)
review:
	benches/review/run_cases.sh

clean:
	rm -rf build
