CONFIG := signoff/galley-sigma.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all build rtl gates ota2 trim-design modulator deps test signoff sim plots datasheet records logic flow clean

all: build

build: rtl gates ota2 layout

# LOGIC FOR CO-SIMULATION
rtl:
	$(MAKE) -C rtl

# GATE-LEVEL LOGIC
# sd_ctrl on the kit's cells, for the decks that count its supply current
gates:
	$(MAKE) -C rtl gates PYTHON=$(PYTHON)

# SECOND OTA, TYPED OUT FROM THE FIRST
# CI builds it under build/ and signoff holds the committed copy to it.
ota2: build/design/ota2.spice

build/design/ota2.spice: blocks/ota1.spice blocks/bias.spice design/resize.py design/gm_bench.sp
	mkdir -p build/design
	$(PYTHON) design/resize.py --output $@

blocks/ota2.spice: build/design/ota2.spice
	cp $< $@

# TRIM CONSTANTS
# Fitted at tt; the numbers it prints are typed into galley_sigma/trim.py.
trim-design: layout
	$(PYTHON) design/trim_design.py

# MAIN JOB: THE WHOLE MODULATOR AT ONE CORNER
# The deck holds the drawn core's extraction and its scripts import the model's
# packages, so both come first on a fresh clone.
modulator: deps build
	signoff sim $(CONFIG) modulator --corner $(CORNER) --samples 0

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

# LOGIC BENCH AND FLOW OF SD_CTRL
logic:
	signoff sim $(CONFIG) logic --corner tt

flow:
	signoff sim -j 1 $(CONFIG) flow --corner tt

# DATASHEET
# Tables and plots from a whole sign-off run (make signoff, or CI's), named
# by RUN_NAME in the tables.
RUN_NAME ?= signoff run of $(shell git rev-parse --short HEAD)
datasheet:
	$(PYTHON) doc/datasheet_tables.py --name "$(RUN_NAME)"
	$(PYTHON) doc/datasheet_plots.py

# LONGER MODEL RECORDS
# Outside CI: the sndr bench at every corner and 20 mismatch samples, then
# SNDR against level from -80 to 0 dBFS at each corner and the samples'
# spread, written to doc/records_table.rst. Failed runs stay in the logs.
records: build
	mkdir -p build/records
	-signoff sim -j 4 $(CONFIG) sndr --samples 0 --out build/records/corners > build/records/corners.log 2>&1
	-signoff sim -j 4 $(CONFIG) sndr --corner tt --samples 20 --out build/records/mismatch > build/records/mismatch.log 2>&1
	$(PYTHON) doc/datasheet_plots.py --runs build/records/corners/spec --mismatch build/records/mismatch/spec \
		--output build/records --table doc/records_table.rst --no-trim
	tail -n 4 build/records/corners.log build/records/mismatch.log

# README PLOTS
# From the runs of `make sim BENCH=modulator CORNER=tt` and
# `make sim BENCH=settle CORNER=ss_cold`.
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

# DRAWN FIRST INTEGRATOR
# KLayout's Python draws int1_core from the kit's PCells, with the sizes and nets
# of the block files. Signoff's analog check needs every subcircuit that the core
# uses in the same schematic file.
PYTHON_EXE ?= python3
KIT_KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_BLOCKS = blocks/ota1.spice blocks/trim_replica.spice blocks/bootstrap_switch.spice blocks/dac_logic.spice \
	blocks/int1_core.spice

.PHONY: layout
layout: build/layout/int1_core_extracted.spice

build/layout/int1_core.gds: layout/int1_core.py layout/drawing.py $(CORE_BLOCKS)
	mkdir -p build/layout
	$(KIT_KLAYOUT) $(PYTHON_EXE) layout/int1_core.py $@

# Magic's extraction through signoff, with each device's fingers merged for ngspice.
build/layout/int1_core_extracted.spice: build/layout/int1_core.gds build/layout/int1_core_schematic.spice layout/merge_fingers.py
	signoff extract -D extracted= signoff/int1-core.toml int1_core
	$(PYTHON) layout/merge_fingers.py build/extracted/int1_core.spice $@

build/layout/int1_core_schematic.spice: $(CORE_BLOCKS)
	mkdir -p build/layout
	cat $^ > $@

doc/int1_core_layout.png: build/layout/int1_core.gds layout/int1_core_png.py
	$(KIT_KLAYOUT) $(PYTHON_EXE) layout/int1_core_png.py $< $@ 800 780

# CROSSINGS OF THE SPECIFICATION'S RANGES
# Outside CI. Each block's shortest bench runs once at each crossing of
# design/crossings.toml, every run in its own folder under build/crossings;
# `make -j 8 crossings` runs them side by side. A failed run is kept in its
# log, and the target fails at the end.
CROSSINGS = ss_cold ff_hot_low ss_fast_passives ff_slow_passives
CROSSING_BENCHES = clkgen comparator ota1_loop ota2_loop settle powerdown sampling trim
CROSSING_LOGS = $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(corner).log))

.PHONY: crossings
crossings: $(CROSSING_LOGS)
	@status=0; for log in $^; do head -n 1 $$log; grep -q '^run failed' $$log && status=1; done; exit $$status

build/crossings/%.log: build
	mkdir -p build/crossings
	rm -rf build/crossings/$*
	signoff sim -j 1 design/crossings.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 \
		--out build/crossings/$* > $@ 2>&1 || echo "run failed: exit $$?" >> $@
