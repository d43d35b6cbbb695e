# gadmix: cells, benches and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DRAWN := quad triplet tails
GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all setup typical cells check-generated test pytest signoff crossings dc-levels model-sweeps plots clean

all: typical

# Python packages that the project imports, each installed only where its import fails
# (numpy comes with scipy); the layout scripts run under PYTHON_EXE, so klayout is checked there
PYTHON_MODULES := scipy:scipy pytest:pytest
setup:
	@missing=; for entry in $(PYTHON_MODULES); do \
	  $(PYTHON) -c "import $${entry%%:*}" 2>/dev/null || missing="$$missing $${entry#*:}"; \
	done; \
	if [ -n "$$missing" ]; then \
	  echo "$(PYTHON) -m pip install --quiet$$missing"; $(PYTHON) -m pip install --quiet $$missing; \
	fi
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || \
	  { echo "$(PYTHON_EXE) -m pip install --quiet klayout"; $(PYTHON_EXE) -m pip install --quiet klayout; }

# Typical two-tone benches side by side and their results table
typical: setup check-generated $(GDS)
	signoff sim signoff/gadmix.toml twotone_linear twotone_lowpower --corner tt -j 2 --out build/typical
	@cat build/typical/spec/table.md

# Regenerate the unit arrays and the VCE probe list from their generators
cells:
	$(PYTHON) cells/arrays.py
	$(PYTHON) -m gadmix_measure.vce saves --deck benches/twotone_linear.sp --cells cells/*.sp --output benches/npn_nodes.inc

# Committed generated files must equal what their generators write now
# (the probe list's first line names the output path, so it is left out of the comparison)
check-generated: setup
	$(PYTHON) cells/arrays.py --check
	mkdir -p build
	$(PYTHON) -m gadmix_measure.vce saves --deck benches/twotone_linear.sp --cells cells/*.sp --output build/npn_nodes.inc
	tail -n +2 benches/npn_nodes.inc > build/npn_nodes.committed
	tail -n +2 build/npn_nodes.inc | diff -u build/npn_nodes.committed -

# Drawn cells: the KLayout script writes build/gds/CELL.gds from cells/CELL.sp, the own rule
# script measures them
PYTHON_EXE ?= python3
.PHONY: layout rules
layout: $(GDS)

build/gds/%.gds: layout/draw.py cells/%.sp | setup
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/draw.py $*

rules: setup $(GDS)
	$(PYTHON_EXE) layout/rules.py $(GDS)

# Floorplan sketch of the core from the drawn cells, with the wire-load estimates of the nets
# between blocks (doc/floorplan.png; the printed lines go into cells/gadmix.sp)
.PHONY: floorplan
floorplan: setup $(GDS)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) doc/floorplan.py

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup $(GDS)
	@echo "Open items (signoff/pending):"; cat signoff/pending
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: check-generated layout rules pytest signoff

# Crossings that CI does not run, each block's shortest bench and both two-tone benches,
# run once before the corners count as closed; logs and times in build/crossings/
CROSSING_BENCHES := startup gm_sweep tail_off dc_levels upconvert twotone_linear twotone_lowpower
CROSSING_JOBS ?= 4
crossings:
	mkdir -p build/crossings
	-/usr/bin/time -v -o build/crossings/slow_cold_3v6.time signoff sim signoff/gadmix.toml $(CROSSING_BENCHES) \
	  --corner slow_cold --at vdd=3.6 -j $(CROSSING_JOBS) --out build/crossings/slow_cold_3v6 \
	  > build/crossings/slow_cold_3v6.log 2>&1
	-/usr/bin/time -v -o build/crossings/fast_hot_3v0.time signoff sim signoff/gadmix.toml $(CROSSING_BENCHES) \
	  --corner fast_hot --at vdd=3.0 -j $(CROSSING_JOBS) --out build/crossings/fast_hot_3v0 \
	  > build/crossings/fast_hot_3v0.log 2>&1
	-/usr/bin/time -v -o build/crossings/passives.time signoff sim benches/crossings.toml $(CROSSING_BENCHES) \
	  --corner slow_fast_passives,fast_slow_passives -j $(CROSSING_JOBS) --out build/crossings/passives \
	  > build/crossings/passives.log 2>&1
	for cell in quad:quad_conversion triplet:triplet_gm tails:tails_ratio; do \
	  signoff sim signoff/$${cell%%:*}.toml $${cell#*:} --corner slow_cold,fast_hot --at vdd=3.6,3.0 \
	    --out build/crossings/$${cell%%:*} > build/crossings/$${cell%%:*}.log 2>&1; \
	done
	grep -h "row \|SIGNOFF\|:" build/crossings/*.log | grep -v "^Not a sign-off" > build/crossings/summary.txt
	cat build/crossings/summary.txt

# Delay-rotated two-tone runs outside CI: both sign-off two-tone benches and two runs of each
# with the 1.10 GHz tone delayed, which split every IM3 bin into its own product and the
# fundamentals' leakage. CORNER takes a comma list, run one corner after another; logs and times
# in build/rotated/, each corner's table in build/rotated/CORNER/rotated.md
ROTATED_BENCHES := twotone_linear twotone_linear_r120 twotone_linear_r240 \
  twotone_lowpower twotone_lowpower_r120 twotone_lowpower_r240
ROTATED_JOBS ?= 3
CORNER ?= tt
comma := ,
.PHONY: rotated
rotated:
	mkdir -p build/rotated
	@status=0; for corner in $(subst $(comma), ,$(CORNER)); do \
	  echo "signoff sim benches/rotated.toml ... --corner $$corner -j $(ROTATED_JOBS) --out build/rotated/$$corner"; \
	  /usr/bin/time -v -o build/rotated/$$corner.time signoff sim benches/rotated.toml $(ROTATED_BENCHES) \
	    --corner $$corner -j $(ROTATED_JOBS) --out build/rotated/$$corner > build/rotated/$$corner.log 2>&1 \
	    || { echo "signoff sim failed at $$corner, see build/rotated/$$corner.log"; status=1; }; \
	  grep "Elapsed\|User time\|System time" build/rotated/$$corner.time; \
	  $(PYTHON) -m gadmix_measure.rotated build/rotated/$$corner --corner $$corner \
	    && cat build/rotated/$$corner/rotated.md || status=1; \
	done; exit $$status

# Upconvert floor bins, gain and LO swing with self-heating switched off one cell at a time,
# from copies of one signoff run; table in build/self_heating/$(CORNER)/table.md
SELF_HEATING_JOBS ?= 3
.PHONY: self-heating
self-heating:
	$(PYTHON) doc/self_heating.py --corner $(CORNER) --jobs $(SELF_HEATING_JOBS)

# Operating points at the supply and temperature extremes in both ranges (doc/dc_levels.md)
dc-levels:
	$(PYTHON) doc/dc_levels.py

# Model sweeps outside CI: OIP3 against level and compression in both ranges at the three
# corners, each from its own block runs; CSV files and run times in build/model_sweep/
MODEL_CORNERS ?= tt,slow_cold,fast_hot
model-sweeps:
	mkdir -p build
	/usr/bin/time -v -o build/model_sweep.time signoff sim signoff/gadmix.toml model_sweep \
	  --corner $(MODEL_CORNERS) -j 3 --out build/model_sweep > build/model_sweep.log 2>&1
	cat build/model_sweep.log
	grep "Elapsed\|User time\|System time" build/model_sweep.time

# Mismatch samples of the linear two-tone outside CI, at slow_cold where OIP3 has the least
# margin: mean, sigma and worst sample of OIP3 and gain, and the samples whose IM3 slope is
# rejected. The summary judges the run, so a sample without figures fails the target. Logs,
# time and summary in build/mismatch/
MISMATCH_SAMPLES ?= 20
MISMATCH_JOBS ?= 3
.PHONY: mismatch
mismatch: setup $(GDS)
	mkdir -p build/mismatch
	-/usr/bin/time -v -o build/mismatch/slow_cold.time signoff sim signoff/gadmix.toml twotone_linear \
	  --corner slow_cold --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/mismatch/slow_cold \
	  > build/mismatch/slow_cold.log 2>&1
	$(PYTHON) -m gadmix_measure.mismatch build/mismatch/slow_cold --bench twotone_linear --corner slow_cold \
	  --samples $(MISMATCH_SAMPLES) --pin -35 --time build/mismatch/slow_cold.time --output build/mismatch/summary.md

# Datasheet plots from a sign-off run (SIGNOFF_RUN) and the model sweeps
# (matplotlib 3.7 or later, for a legend placed outside the axes)
SIGNOFF_RUN ?= build/signoff/gadmix
plots: setup
	@$(PYTHON) -c "import sys, matplotlib; sys.exit(tuple(map(int, matplotlib.__version__.split('.')[:2])) < (3, 7))" \
	  2>/dev/null || { echo "$(PYTHON) -m pip install --quiet 'matplotlib>=3.7'"; \
	  $(PYTHON) -m pip install --quiet 'matplotlib>=3.7'; }
	$(PYTHON) doc/plots.py --signoff $(SIGNOFF_RUN) --model build/model_sweep/spec/model_sweep --output doc

clean:
	rm -rf build
