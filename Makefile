PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SAMPLES ?= 0
JOBS ?= 4

.PHONY: all gmid layout extract figures plots unit signoff test conv flow leadin iref300 loopspread vint overload300 overload_long headroom crossings bench clean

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
# The macro places the drawn cells from their own GDS.
build/layout/channel.gds: $(filter-out build/layout/channel.gds build/layout/bias_shared.gds,$(CELLS:%=build/layout/%.gds))

build/layout/%.gds: layout/%.py
	@mkdir -p $(dir $@)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		$(KLAYOUT) -zz -rd out=$@ -r $<; status=$$?; rm -rf $$scratch; exit $$status

# EXTRACTION WITH MERGED FINGERS
# Magic writes every finger as a device of its own: the macro's 269 fingers are 140 devices of the
# schematic. The converter's benches simulate the extraction with parallel fingers merged back into
# the schematic's devices, and every wiring capacitance kept. Parallel units that the schematic
# writes as separate instances, so that each takes a mismatch draw of its own, stay apart.
MERGED := channel
KIT_CDL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl

extract: layout
	@for cell in $(MERGED); do \
		$(SIGNOFF) extract signoff/$$cell.toml $$cell -D merged= || exit 1; \
		$(PYTHON) -m ostium.merge build/extracted/$$cell.spice build/extracted/$$cell.merged.spice \
			--schematic $(wildcard blocks/*.spice) $(KIT_CDL) || exit 1; \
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
		--model-run "model bench of make plots at tt" \
		--traces build/sim/plots_loop/spec/power/tt --noise build/sim/plots_noise/spec/noise/tt > build/sim/plots.txt
	cat build/sim/plots.txt

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

# The converter's run holds the long loop transients, so it starts first, in the background, and the
# drawn cells' runs share the remaining cores. signoff starts a configuration's runs in the order of
# its rows, and the nine conversion runs come before the whole conversion in the specification's
# table, so the converter gets ten slots: the whole conversion, which sets CI's length, then starts
# at once instead of waiting for the first conversion run to end.
OSTIUM_SLOTS ?= 10
CELL_SLOTS ?= 1

signoff: gmid layout extract
	@mkdir -p build/logs
	@( $(SIGNOFF) run signoff/ostium.toml -j $(OSTIUM_SLOTS) > build/logs/ostium.log 2>&1; echo $$? > build/logs/ostium.status ) & \
	status=0; \
	for config in $(filter-out signoff/ostium.toml,$(CONFIGS)); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config -j $(CELL_SLOTS) || status=1; \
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

# Ten mismatch samples of the transistor loop at 0 and +80 nA, each pair one instance, and the model's
# spread bench on ten samples, whose block benches take draws of their own.
loopspread: gmid layout extract
	$(SIGNOFF) sim benches/loopspread.toml conv --corner tt --samples 10 --at iin=0,80n -j $(JOBS) --out build/sim/loopspread
	$(PYTHON) -m ostium.loopspread build/sim/loopspread/spec/conv > build/sim/loopspread/spread.txt
	cat build/sim/loopspread/spread.txt
	$(SIGNOFF) sim signoff/ostium.toml spread --corner tt --samples 10 --out build/sim/loopspread_model

# An overload twice as large, which takes the integrator out of its band at tt and ss_cold too.
overload300: gmid layout extract
	$(SIGNOFF) sim signoff/ostium.toml overload --corner tt,ss_cold --at iin=-300n,300n --out build/sim/overload300

# 1000 cycles at +-300 nA, beyond the references, on the transistor loop and on the model beside it,
# and the model's over-range report at both ends of the VINT range (doc/review_runs.md).
overload_long: gmid layout extract
	$(SIGNOFF) sim benches/overload_long.toml overload_long --corner tt --at iin=-300n,300n -j 2 --out build/sim/overload_long
	$(SIGNOFF) sim benches/overload_long.toml model_overload_long --corner tt --at iin=-300n,300n -j 2 --out build/sim/overload_long_model
	$(SIGNOFF) sim benches/overload_long.toml model_over_range --corner tt,ss_cold,ff_hot --at iin=-200n,200n -j 2 \
		--at vint=$(VINT_LOW),$(VINT_HIGH) --out build/sim/over_range_model

# vds - vdsat of the devices that bound the electrode potential range (doc/review_runs.md), read from
# the schematic, whose device names the probes need.
HEADROOM_VINT := 0.8,0.9,1.0,1.1,1.2,1.3,1.4,1.5,1.6,1.7,1.8,1.9,2.0,2.1,2.2

headroom: gmid layout extract
	$(SIGNOFF) sim benches/headroom.toml headroom --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 2 --at vint=$(HEADROOM_VINT) --out build/sim/headroom
	$(PYTHON) -m ostium.headroom build/sim/headroom > build/sim/headroom/headroom.txt
	cat build/sim/headroom/headroom.txt

crossings: gmid layout extract
	$(SIGNOFF) sim benches/crossings.toml ota cmp iref pulse --corner ss_cold,ff_low,ss_bcs,ff_wcs --samples 0 --out build/sim/crossings
	$(SIGNOFF) sim benches/crossings.toml conv --corner ss_cold,ff_low,ss_bcs,ff_wcs --at iin=0 --out build/sim/crossings_conv

# The loop at both ends of the electrode potential range (doc/review_runs.md), at every corner, at -80 and +80 nA.
VINT_LOW ?= 1.1
VINT_HIGH ?= 2.0

vint: gmid layout extract
	$(SIGNOFF) sim signoff/ostium.toml conv --corner tt,ss_cold,ff_hot --at vint=$(VINT_LOW),$(VINT_HIGH) --at iin=-80n,80n --out build/sim/vint

# ONE BENCH
bench: gmid layout extract
	$(SIGNOFF) sim signoff/ostium.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES) --out build/sim/$(BENCH)

clean:
	rm -rf build
