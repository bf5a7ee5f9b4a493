# anntune build, tests and sign-off

CONFIG      := signoff/anntune.toml
COSIM       := build/cosim/anntune_ctrl_cosim.vvp

.PHONY: all build test function signoff bench clean

all: build

build: $(COSIM)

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

clean:
	rm -rf build
