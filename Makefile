# sprquad: the bridge front end's builds and runs. `make typ` is the main job; `make test` is CI's.
SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG  := signoff/sprquad.toml
PDK_ROOT ?= /opt/pdk
# Blocks of the core drawn by layout/core.tcl (one procedure each).
LAYOUT_BLOCKS := chop_tg drv_ch quad_n quad_p drv_qn drv_qp
LAYOUT_GDS := $(LAYOUT_BLOCKS:%=build/layout/%.gds)

.PHONY: all build layout layout-png typ test meas-test signoff pending clean

all: build

build: build/clkgen.so build/clkgen.vvp layout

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

# The drawn blocks of the core: one Magic run of layout/core.tcl, headless, about 1 s
# (signoff/sprquad_core.toml checks them).
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/core.tcl
	@mkdir -p build/layout
	CORE_BLOCKS="$(LAYOUT_BLOCKS)" magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl \
	  < /dev/null > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@grep '^BLOCK' build/layout/magic.log
	@for f in $(LAYOUT_GDS); do test -s $$f || { echo "no $$f"; exit 1; }; done

# The layout pictures in docs/ (committed; KLayout, headless). Not part of build or test.
layout-png: layout
	klayout -zz -r layout/png.py -rd cells="$(LAYOUT_BLOCKS)" -rd gds=build/layout -rd out=docs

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
