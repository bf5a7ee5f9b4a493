# anntune build, tests and sign-off

CONFIG      := signoff/anntune.toml
COSIM       := build/cosim/anntune_ctrl_cosim.vvp

.PHONY: all setup build test function signoff bench powerup hold overload trim dmr clean

all: build

# Python packages that the benches and tests import, installed once per machine
SETUP := build/setup.stamp

setup: $(SETUP)

$(SETUP): requirements.txt
	mkdir -p $(@D)
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: $(SETUP) $(COSIM)

build/cosim/anntune_ctrl_cosim.vvp: rtl/anntune_ctrl.sv benches/cosim/anntune_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s anntune_ctrl_cosim -o $@ $^

test: build
	python3 -m pytest -q tests

# main job: the whole circuit with its logic at the typical corner
function: build
	signoff sim $(CONFIG) function --corner tt

# one bench at one corner, for example: make bench BENCH=ac CORNER=tt
BENCH  ?= ac
CORNER ?= tt
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

# the two-code trim as the tester runs it, about an hour a corner, outside CI
TRIM_CORNER ?= tt
trim: build
	signoff sim benches/long/long.toml trim --corner $(TRIM_CORNER) --out build/long/trim_$(TRIM_CORNER)

# settling after a code step from 1023 to the 4 Hz code, which sets HOLD_CYCLES
hold: build
	signoff sim benches/long/long.toml hold --corner tt --out build/long/hold

# gm_cell differential range, outside CI while its DC sweeps still fall back
DMR_CORNER ?= tt
dmr: build
	signoff sim benches/long/long.toml dmr --corner $(DMR_CORNER) --out build/long/dmr_$(DMR_CORNER)

# gm_cell input sweeps to both rails and a wake-up from the collapsed state, outside CI
overload: build
	signoff sim benches/long/long.toml overload --corner tt --out build/long/overload

# power-up of the whole filter to 20 ms at tt, outside CI
powerup: build
	signoff sim benches/long/long.toml powerup --corner tt --out build/long/powerup

clean:
	rm -rf build
