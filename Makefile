PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all gmid unit signoff test conv leadin iref300 bench clean

all: gmid

# GM/ID TABLES
gmid: build/gmid/nmos_tt.txt

build/gmid/nmos_tt.txt: ostium/gmid.py
	$(PYTHON) -m ostium.gmid --out build/gmid

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

signoff: gmid
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit signoff

# MAIN JOB
conv:
	$(SIGNOFF) sim signoff/ostium.toml conv --corner $(CORNER) --out build/sim/conv

# REVIEW RUNS
leadin:
	$(SIGNOFF) sim signoff/ostium.toml conv_leadin --corner tt --at iin=0 --out build/sim/leadin

iref300:
	$(SIGNOFF) sim signoff/ostium.toml iref --corner $(CORNER) --samples 300 --out build/sim/iref300

# ONE BENCH
bench:
	$(SIGNOFF) sim signoff/ostium.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

clean:
	rm -rf build
