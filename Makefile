PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SAMPLES ?= 0

.PHONY: all gmid layout extract figures plots unit signoff test conv flow leadin iref300 crossings bench clean

KLAYOUT ?= klayout
CELLS := $(basename $(notdir $(wildcard layout/*.py)))

all: gmid layout

# GM/ID TABLES
gmid: build/gmid/nmos_tt.txt

build/gmid/nmos_tt.txt: ostium/gmid.py
	$(PYTHON) -m ostium.gmid --out build/gmid

# LAYOUT
layout: $(CELLS:%=build/layout/%.gds)

# The kit's PCell library writes its preprocessed modules under the temporary folder by fixed names
# and deletes them after loading, so two drawings at once can lose each other's files. Each run
# gets a folder of its own.
build/layout/%.gds: layout/%.py
	@mkdir -p $(dir $@)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		$(KLAYOUT) -zz -rd out=$@ -r $<; status=$$?; rm -rf $$scratch; exit $$status

# EXTRACTION WITH MERGED FINGERS
# Magic writes every finger as a device of its own: the integrator's 14 devices became 121, which
# nearly doubled the loop's devices. The converter's benches simulate the extraction with parallel
# fingers merged back into the schematic's devices, and every wiring capacitance kept.
MERGED := integrator

extract: layout
	@for cell in $(MERGED); do \
		$(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; \
		$(PYTHON) -m ostium.merge build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

# CELL PICTURES
figures: layout
	@for cell in $(CELLS); do \
		PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -zz -rd gds=build/layout/$$cell.gds -rd png=doc/figures/$$cell.png -r doc/cell_png.py || exit 1; \
	done

# DATASHEET PLOTS
# The model's parameters at tt, one noise run and 80 cycles of the loop with its traces kept.
plots: gmid layout extract
	$(SIGNOFF) sim signoff/ostium.toml model --corner tt --samples 0 --out build/sim/plots_model
	$(SIGNOFF) sim signoff/ostium.toml noise --corner tt --samples 0 --out build/sim/plots_noise
	OSTIUM_KEEP_TRACES=1 $(SIGNOFF) sim signoff/ostium.toml power --corner tt --out build/sim/plots_loop
	PYTHONPATH=. $(PYTHON) doc/plots.py --model-log build/sim/plots_model/spec/model/tt/command.log \
		--traces build/sim/plots_loop/spec/power/tt --noise build/sim/plots_noise/spec/noise/tt | tee build/sim/plots.txt

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

# The converter's run holds the long loop transients, so it starts first, in the background, and the
# drawn cells' runs share the remaining cores.
signoff: gmid layout extract
	@mkdir -p build/logs
	@( $(SIGNOFF) run signoff/ostium.toml -j 6 > build/logs/ostium.log 2>&1; echo $$? > build/logs/ostium.status ) & \
	status=0; \
	for config in $(filter-out signoff/ostium.toml,$(CONFIGS)); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config -j 2 || status=1; \
	done; \
	wait; \
	echo "== $(SIGNOFF) run signoff/ostium.toml"; \
	cat build/logs/ostium.log; \
	[ "$$(cat build/logs/ostium.status)" = 0 ] || status=1; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

test: unit signoff

# MAIN JOB
conv: gmid layout extract
	$(SIGNOFF) sim signoff/ostium.toml conv --corner $(CORNER) --out build/sim/conv

# WINDOW COUNTER TO A ROUTED BLOCK
flow:
	$(PYTHON) -m ostium.flow

# REVIEW RUNS
leadin: gmid layout extract
	$(SIGNOFF) sim signoff/ostium.toml conv_leadin --corner tt --at iin=0 --out build/sim/leadin

iref300: gmid layout extract
	$(SIGNOFF) sim signoff/ostium.toml iref --corner $(CORNER) --samples 300 --out build/sim/iref300

crossings: gmid layout extract
	$(SIGNOFF) sim benches/crossings.toml ota cmp iref pulse --corner ss_cold,ff_low,ss_bcs,ff_wcs --samples 0 --out build/sim/crossings
	$(SIGNOFF) sim benches/crossings.toml conv --corner ss_cold,ff_low,ss_bcs,ff_wcs --at iin=0 --out build/sim/crossings_conv

# ONE BENCH
bench: gmid layout extract
	$(SIGNOFF) sim signoff/ostium.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES) --out build/sim/$(BENCH)

clean:
	rm -rf build
