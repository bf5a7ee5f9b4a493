# anntune build, tests and sign-off

CONFIG      := signoff/anntune.toml
COSIM       := build/cosim/anntune_ctrl_cosim.vvp
GDS         := build/gds/gm_cell.gds
EXTRACTED   := build/extracted/gm_cell_merged.spice
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE  ?= python3

.PHONY: all setup build test function signoff bench powerup hold overload trim dmr dmr_mismatch crossings swing layout layout_plot clean

all: build

# Python packages that the benches and tests import, installed once per machine
SETUP := build/setup.stamp

setup: $(SETUP)

$(SETUP): requirements.txt
	mkdir -p $(@D)
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: $(SETUP) $(COSIM) $(EXTRACTED)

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

# the two-code trim with the logic in d_cosim, about an hour a corner, outside CI
TRIM_CORNER ?= tt
trim: build
	signoff sim benches/long/long.toml trim --corner $(TRIM_CORNER) --out build/long/trim_$(TRIM_CORNER)

# settling after a code step from 1023 to the 4 Hz code, which sets HOLD_CYCLES
hold: build
	signoff sim benches/long/long.toml hold --corner tt --out build/long/hold

# gm_cell differential range from a slow transient sweep, outside CI
DMR_CORNER ?= tt
dmr: build
	signoff sim benches/long/dmr_mismatch.toml dmr --corner $(DMR_CORNER) --out build/long/dmr_$(DMR_CORNER)

# tail path error of gm_cell under mismatch at code 16 and the 4 Hz code, 100 fixed seeds at tt
dmr_mismatch: build
	signoff sim benches/long/dmr_mismatch.toml dmr_mismatch --corner tt --out build/long/dmr_mismatch

# gm_cell input sweeps to both rails and a wake-up from the collapsed state, outside CI
overload: build
	signoff sim benches/long/long.toml overload --corner tt --out build/long/overload

# power-up of the whole filter to 20 ms at tt, outside CI
powerup: build
	signoff sim benches/long/long.toml powerup --corner tt --out build/long/powerup

# each block's shortest bench at the supply and temperature crossings, outside CI
CROSSINGS        := ss_0c_3v0,ff_70c_3v0,ff_0c_3v0_rbcs_cwcs,ss_70c_3v0_rwcs_cbcs
CROSSING_BENCHES := buffer comparator dac bias_start stability step ac
crossings: build
	signoff sim benches/long/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 3 --out build/long/crossings

# 400 mV peak at half the corner of code 1023 at the slow, cold, low-supply corner, outside CI
swing: build
	signoff sim benches/long/crossings.toml swing --corner ss_0c_3v0 --out build/long/swing

# gm_cell drawn by the Magic script, then the rhigh layers that Magic does not write
layout: $(EXTRACTED)

# the committed plot of the layout
layout_plot: $(GDS) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $(GDS) doc/gm_cell_layout.png

$(GDS): layout/gm_cell.tcl layout/rhigh_layers.py
	mkdir -p $(@D)
	GDS_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/gm_cell.tcl > build/gds/gm_cell.log 2>&1
	$(PYTHON_EXE) layout/rhigh_layers.py $@

# Magic's extraction with its fingers merged, the netlist that the benches simulate
$(EXTRACTED): $(GDS) cells/gm_cell.sp layout/merge_fingers.py
	signoff extract layout/extract.toml gm_cell
	python3 layout/merge_fingers.py build/extracted/gm_cell.spice $@ --schematic cells/gm_cell.sp

clean:
	rm -rf build
