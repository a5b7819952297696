# sprquad: the bridge front end's builds and runs. `make typ` is the main job; `make test` is CI's.
SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG  := signoff/sprquad.toml

.PHONY: all build typ test meas-test signoff pending clean

all: build

build: build/clkgen.so build/clkgen.vvp

# The clock generator for ngspice's d_cosim, built by Verilator through ngspice's vlnggen
# (benches/clock.inc says why not Icarus there). vlnggen takes a .v name and builds in a
# fresh folder of its own.
build/clkgen.so: rtl/clkgen.sv
	rm -rf build/vl && mkdir -p build/vl && cp rtl/clkgen.sv build/vl/clkgen.v
	cd build/vl && ngspice vlnggen clkgen.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/vl/clkgen.so && cp build/vl/clkgen.so build/clkgen.so

# The same RTL for Icarus (the clock generator's reset test).
build/clkgen.vvp: rtl/clkgen.sv
	@mkdir -p build
	iverilog -g2012 -s clkgen -o build/clkgen.vvp rtl/clkgen.sv

# The whole amplifier at 27 C, chopped at 100 kHz: the gain bench at the typical corner.
typ: build
	$(SIGNOFF) sim $(CONFIG) gain --corner typ

meas-test:
	python3 -m pytest -q tests

# Every configuration in signoff/, whole; then the list of what is not met yet.
signoff: build
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; $(SIGNOFF) run $$c; \
	done

pending:
	@echo "== signoff/pending (not met yet, or not built yet)"; cat signoff/pending

test: build meas-test signoff pending

clean:
	rm -rf build
