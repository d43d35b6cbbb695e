# gadmix: cells, benches and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all typical cells check-generated test pytest signoff crossings clean

all: typical

# Typical two-tone benches and the results table
typical: check-generated
	signoff sim signoff/gadmix.toml twotone_linear --corner tt
	signoff sim signoff/gadmix.toml twotone_lowpower --corner tt
	@cat build/signoff/gadmix.sim.twotone_linear/spec/table.md build/signoff/gadmix.sim.twotone_lowpower/spec/table.md

# Regenerate the unit arrays and the VCE probe list from their generators
cells:
	$(PYTHON) cells/arrays.py
	$(PYTHON) -m gadmix_measure.vce saves --deck benches/twotone_linear.sp --cells cells/*.sp --output benches/npn_nodes.inc

# Committed generated files must equal what their generators write now
# (the probe list's first line names the output path, so it is left out of the comparison)
check-generated:
	$(PYTHON) cells/arrays.py --check
	mkdir -p build
	$(PYTHON) -m gadmix_measure.vce saves --deck benches/twotone_linear.sp --cells cells/*.sp --output build/npn_nodes.inc
	tail -n +2 benches/npn_nodes.inc > build/npn_nodes.committed
	tail -n +2 build/npn_nodes.inc | diff -u build/npn_nodes.committed -

# Drawn cells: the KLayout script writes build/gds/CELL.gds, the own rule script measures them
PYTHON_EXE ?= python3
DRAWN := quad triplet tails
.PHONY: layout rules
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/draw.py $(DRAWN)

rules: layout
	$(PYTHON_EXE) layout/rules.py $(DRAWN:%=build/gds/%.gds)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"; cat signoff/pending
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: check-generated layout rules pytest signoff

# Crossings that CI does not run (slow process hot, fast process cold), run once before
# the corners count as closed
CROSSING_BENCHES := supply startup gm_sweep upconvert
crossings:
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/gadmix.toml $$bench --corner slow_cold --at temp=85 || exit 1; \
	  signoff sim signoff/gadmix.toml $$bench --corner fast_hot --at temp=-40 || exit 1; \
	done

clean:
	rm -rf build
