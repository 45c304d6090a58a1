# shrill-pulser build and checks
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CROSSINGS := ss_cold_high ff_hot_low ff_hot_split ss_cold_split ff_passive_high ss_passive_low
CROSSING_BENCHES := logic_rail input_shifter control dead_time floating_rail floating_shifter high_predriver low_predriver pulse
CELL ?= pulser
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(filter-out layout/shapes.py layout/pulser.py,$(wildcard layout/*.py))

.PHONY: test unit behavioural gds implants antenna signoff lock pulse bench powerup burst crossings package plots clean

test: unit behavioural gds implants signoff

unit:
	$(PYTHON) -m pytest -q tests

# the behavioural model's testbench, without and with power pins
behavioural:
	@mkdir -p build/behavioural
	@status=0; for build in plain power; do \
	  defines=$$([ $$build = power ] && echo -DUSE_POWER_PINS); \
	  echo "== behavioural, $$build"; \
	  iverilog -g2012 -Wall $$defines -I cells -o build/behavioural/pulser_tb_$$build.vvp \
	    cells/pulser.v tests/behavioural/pulser_tb.sv || { status=1; continue; }; \
	  timeout 300 vvp -n build/behavioural/pulser_tb_$$build.vvp > build/behavioural/pulser_tb_$$build.log 2>&1 || status=1; \
	  cat build/behavioural/pulser_tb_$$build.log; \
	  grep -q '^PASS pulser_tb' build/behavioural/pulser_tb_$$build.log || status=1; \
	done; exit $$status

# every drawn block into build/gds; each script writes its own blocks, and the top reads them last
gds:
	@for script in $(LAYOUTS); do echo "$(LAYOUT_PYTHON) $$script"; $(LAYOUT_PYTHON) $$script || exit 1; done
	$(LAYOUT_PYTHON) layout/pulser.py

# the kit's enclosures of diffusion and taps by hvi, psdm and nsdm, which the sign-off decks leave out,
# on every top cell of every drawn block and of the macro
implants: gds
	$(LAYOUT_PYTHON) tools/implant_rules.py build/gds/*.gds

# Magic's antenna check with the kit's rules on one drawn cell: make antenna CELL=output_stage
antenna: gds
	$(PYTHON) tools/antenna.py build/gds/$(CELL).gds $(CELL) build/antenna/$(CELL).log

lock:
	$(SIGNOFF) lock

# every configuration, whole; the last line of each run is its verdict
signoff: gds
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	  echo "== CPU so far, this shell and its children:"; times; \
	done; exit $$status

pulse: gds
	$(SIGNOFF) sim signoff/pulser.toml pulse --corner $(CORNER)

# make bench BENCH=stress CORNER=ss_hot
bench: gds
	$(SIGNOFF) sim signoff/pulser.toml $(BENCH) --corner $(CORNER)

# sweeps too long for CI; tools/sweep_table.py makes their tables in doc/ from these logs
powerup: gds
	@mkdir -p build/sweeps
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/pulser.toml powerup --corner $$corner --at order=1,2,3,4,5,6; \
	done 2>&1 | tee build/sweeps/powerup.log

burst: gds
	@mkdir -p build/sweeps
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/pulser.toml burst --corner $$corner; \
	done 2>&1 | tee build/sweeps/burst.log

crossings:
	@mkdir -p build/sweeps
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner; \
	done; done 2>&1 | tee build/sweeps/crossings.log

# the pulse through a package at the five corners, one worker a corner, on the whole extracted macro
package: gds
	@mkdir -p build/sweeps
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim package/package.toml package --corner $$corner --out build/sweeps/package_$$corner \
	    > build/sweeps/package_$$corner.log 2>&1 & \
	done; wait
	cat $(foreach corner,$(CORNERS),build/sweeps/package_$(corner).log) | tee build/sweeps/package.log

# the datasheet's plots: extracted-core runs under build/plots, then the pictures in doc/
plots: gds
	@mkdir -p build/plots
	for corner in tt ss_hot ff_cold; do \
	  $(SIGNOFF) sim signoff/pulser.toml pulse --corner $$corner --samples 0 --out build/plots/pulse_$$corner & \
	done; \
	for corner in tt ss_hot; do \
	  $(SIGNOFF) sim signoff/pulser.toml burst --corner $$corner --out build/plots/burst_$$corner & \
	done; \
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/pulser.toml model --corner $$corner --out build/plots/model_$$corner & \
	done; \
	wait
	$(PYTHON) tools/plots.py
	$(LAYOUT_PYTHON) tools/layout_pictures.py

clean:
	rm -rf build
