SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG  := signoff/sprquad.toml
PDK_ROOT ?= /opt/pdk
# Blocks drawn by layout/core.tcl
LAYOUT_BLOCKS := chop_tg drv_ch ota_in quad_n quad_p drv_qn drv_qp
LAYOUT_GDS := $(LAYOUT_BLOCKS:%=build/layout/%.gds)
# The drawn blocks' own benches
CORE_BENCHES := core_chop_tg core_drv_ch core_ota_in core_quad core_drv_q

.PHONY: all build layout merged layout-png kitrules kitrules-check corners linearity flow flow-png typ \
	model test meas-test signoff datasheet pending clean clkgen-tb clkgen-bench

all: build

build: build/clkgen.so build/clkgen.vvp clkgen-tb build/model/Vtb_sprquad layout merged

# Clock generator for ngspice's d_cosim, by Verilator through vlnggen (benches/clock.inc says
# why not Icarus). vlnggen wants a .v name and a fresh folder.
build/clkgen.so: rtl/clkgen.sv
	rm -rf build/vl && mkdir -p build/vl && cp rtl/clkgen.sv build/vl/clkgen.v
	cd build/vl && ngspice vlnggen clkgen.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/vl/clkgen.so && cp build/vl/clkgen.so build/clkgen.so

# The same RTL for Icarus
build/clkgen.vvp: rtl/clkgen.sv
	@mkdir -p build
	iverilog -g2012 -s clkgen -o build/clkgen.vvp rtl/clkgen.sv

# CLOCK GENERATOR BENCHES
# Each for Icarus (four-state: the registers start at x) and for Verilator (two-state:
# --x-initial unique, so +verilator+rand+reset sets them). The C++ is built at -O0: its compile,
# not the run, is the cost.
TB_DIR := build/clkgen_tb
CLKGEN_SEEDS := 1 2 3 4 5 6 7 8
VERILATE := verilator --binary --timing --build-jobs 1 --x-initial unique \
	-MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"
CLKGEN_TB_BINS := $(TB_DIR)/main.vvp $(TB_DIR)/reset.vvp $(TB_DIR)/vl_main/Vclkgen_tb \
	$(TB_DIR)/vl_reset/Vclkgen_reset_tb $(TB_DIR)/vl_model/Vtb_sprquad $(TB_DIR)/model.params

clkgen-tb: $(CLKGEN_TB_BINS)

clkgen-bench: $(CLKGEN_TB_BINS)
	@tb/clkgen_bench.sh $(TB_DIR) $(CLKGEN_SEEDS)

$(TB_DIR)/main.vvp: tb/clkgen_tb.sv rtl/clkgen.sv
	@mkdir -p $(TB_DIR)
	@iverilog -g2012 -Wall -s clkgen_tb -o $@ $^ > $@.log 2>&1 || { cat $@.log >&2; exit 1; }

$(TB_DIR)/reset.vvp: tb/clkgen_reset_tb.sv rtl/clkgen.sv
	@mkdir -p $(TB_DIR)
	@iverilog -g2012 -Wall -s clkgen_reset_tb -o $@ $^ > $@.log 2>&1 || { cat $@.log >&2; exit 1; }

$(TB_DIR)/vl_main/Vclkgen_tb: tb/clkgen_tb.sv rtl/clkgen.sv
	@rm -rf $(TB_DIR)/vl_main && mkdir -p $(TB_DIR)/vl_main
	@$(VERILATE) --top-module clkgen_tb -Mdir $(TB_DIR)/vl_main $^ > $(TB_DIR)/vl_main.log 2>&1 \
	  || { cat $(TB_DIR)/vl_main.log >&2; exit 1; }

$(TB_DIR)/vl_reset/Vclkgen_reset_tb: tb/clkgen_reset_tb.sv rtl/clkgen.sv
	@rm -rf $(TB_DIR)/vl_reset && mkdir -p $(TB_DIR)/vl_reset
	@$(VERILATE) --top-module clkgen_reset_tb -Mdir $(TB_DIR)/vl_reset $^ > $(TB_DIR)/vl_reset.log 2>&1 \
	  || { cat $(TB_DIR)/vl_reset.log >&2; exit 1; }

# The model around the clock generator, self-checking (+check)
$(TB_DIR)/vl_model/Vtb_sprquad: model/tb_sprquad.sv model/sprquad.sv rtl/clkgen.sv
	@rm -rf $(TB_DIR)/vl_model && mkdir -p $(TB_DIR)/vl_model
	@$(VERILATE) -Wall --top-module tb_sprquad -Mdir $(TB_DIR)/vl_model $^ > $(TB_DIR)/vl_model.log 2>&1 \
	  || { cat $(TB_DIR)/vl_model.log >&2; exit 1; }

$(TB_DIR)/model.params: model/typ.params
	@mkdir -p $(TB_DIR)
	@cp $< $@

# Real-number model and its bench around the clock generator, with the compiler's default flags
# (no machine-specific ones)
MODEL_SRC := model/tb_sprquad.sv model/sprquad.sv rtl/clkgen.sv
build/model/Vtb_sprquad: $(MODEL_SRC)
	@mkdir -p build/model
	verilator --binary --timing -Wall --top-module tb_sprquad -Mdir build/model/obj \
	  -o ../Vtb_sprquad -j 3 $(MODEL_SRC) > build/model/verilator.log 2>&1 \
	  || { cat build/model/verilator.log; exit 1; }

# Drawn blocks: one headless Magic run of layout/core.tcl
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/core.tcl
	@mkdir -p build/layout
	CORE_BLOCKS="$(LAYOUT_BLOCKS)" magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl \
	  < /dev/null > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@grep '^BLOCK' build/layout/magic.log
	@for f in $(LAYOUT_GDS); do test -s $$f || { echo "no $$f"; exit 1; }; done

# Netlists that signoff/sprquad.toml simulates: signoff's extraction (capacitance only, one kit
# transistor a finger) with the parallel fingers merged by tools/merge_fingers.py, the same
# circuit at the schematic's device count
MERGED := $(LAYOUT_BLOCKS:%=build/merged/%.spice)
merged: $(MERGED)

$(MERGED) &: $(LAYOUT_GDS) tools/merge_fingers.py $(LAYOUT_BLOCKS:%=cells/%.sp)
	@mkdir -p build/merged
	$(SIGNOFF) extract signoff/sprquad_core.toml $(LAYOUT_BLOCKS) > build/merged/extract.log 2>&1 \
	  || { cat build/merged/extract.log; exit 1; }
	@for b in $(LAYOUT_BLOCKS); do \
	  python3 tools/merge_fingers.py build/extracted/$$b.spice > build/merged/$$b.spice || exit 1; \
	done

# Two kit rules (LU.b, wide-line space), worst over the drawn blocks
kitrules: layout
	@python3 tools/kitrules.py $(foreach b,$(LAYOUT_BLOCKS),build/layout/$(b).gds $(b))

# Crossings (outside CI): the short benches at the corners and crossings of corners/, offset
# with fixed-seed mismatch. A failing row is a line of doc/corners.md, not a stop.
CORNERS_ALL := typ,slow_cold,fast_hot,ff_hot_lv,ss_rbcs,ff_rwcs
CORNER_OPS := op_fa op_o1p op_la op_qn_vds op_qp_vds op_sink_vds op_pair_vsd op_outp op_vcmo \
	gm1_us g0_fa_us g0_la_us cp_fa_ff cp_la_ff
JOBS ?= 4
corners: build
	-$(SIGNOFF) sim -j $(JOBS) corners/sprquad_x.toml loop_dm loop_cm noise supply cmfb_rail \
	  --corner $(CORNERS_ALL) --out build/corners/amplifier > build/corners.amplifier.log 2>&1
	-$(SIGNOFF) sim -j $(JOBS) corners/sprquad_x.toml offset --samples 10 \
	  --corner ff_hot_lv,ss_rbcs,ff_rwcs --out build/corners/offset > build/corners.offset.log 2>&1
	-$(SIGNOFF) sim -j $(JOBS) corners/sprquad_core_x.toml $(CORE_BENCHES) \
	  --corner $(CORNERS_ALL) --out build/corners/core > build/corners.core.log 2>&1
	python3 tools/corners_md.py --title "sprquad at the corners and crossings" \
	  $(CORNER_OPS:%=--op %) build/corners/amplifier build/corners/offset build/corners/core \
	  > doc/corners.md

# Linearity (outside CI): the gain bench at the three corners, no mismatch. The full-scale row
# of signoff/sprquad.toml is one of its amplitudes.
LINEARITY_AMPS := 3m,5m,7.5m,10m
linearity: build
	-$(SIGNOFF) sim -j $(JOBS) $(CONFIG) gain --corner typ,slow_cold,fast_hot \
	  --at vsig=$(LINEARITY_AMPS) --out build/linearity > build/linearity.log 2>&1
	@{ echo "commit = $$(git describe --always --dirty 2>/dev/null || echo 'not a git work tree')"; \
	   echo "date = $$(date -u +%Y-%m-%dT%H:%MZ)"; } > build/linearity/stamp.txt
	python3 tools/linearity_md.py build/linearity > build/linearity.md
	mv build/linearity.md doc/linearity.md

# The same figures held to their limits here: signoff voids a command bench that reads no
# netlist (signoff/pending, sprquad_core:spec:lu_b).
kitrules-check: layout
	@python3 tools/kitrules.py $(foreach b,$(LAYOUT_BLOCKS),build/layout/$(b).gds $(b)) \
	  | tee build/kitrules.txt | grep -v '^note:'
	@awk '$$1 == "lu_worst_um" { n++; if ($$3 > 20 || $$3 < 0) bad = 1 } \
	      $$1 == "wide_space_margin_um" { n++; if ($$3 < 0) bad = 1 } \
	      END { if (n != 2 || bad) { print "kitrules-check: FAIL (LU.b <= 20 um, wide-line margin >= 0)"; exit 1 } \
	            print "kitrules-check: pass (LU.b <= 20 um, wide-line margin >= 0)" }' build/kitrules.txt

# Layout pictures in doc/ (committed), not part of build or test
layout-png: layout
	klayout -zz -r layout/png.py -rd cells="$(LAYOUT_BLOCKS)" -rd gds=build/layout -rd out=doc

# Clock generator through the kit's stock OpenROAD flow, as the bench clkgen_flow runs it.
# NUM_CORES limits its cores (default: nproc).
FLOW_GDS := build/flow/results/ihp-sg13g2/clkgen/base/6_final.gds
flow:
	flow/clkgen.sh

$(FLOW_GDS): rtl/clkgen.sv flow/config.mk flow/clkgen.sdc flow/tracks.tcl flow/fastroute.tcl
	flow/clkgen.sh

# Routed block's picture in doc/ (committed), not part of build or test
flow-png: $(FLOW_GDS)
	klayout -zz -r flow/png.py -rd gds=$(FLOW_GDS) -rd out=doc/clkgen_flow.png

# Gain bench at the typical corner
typ: build
	$(SIGNOFF) sim $(CONFIG) gain --corner typ

# Model records at typ (outside CI): the model bench, then the model's spectrum, ripple and
# residual offset from its parameter file, which is kept as model/typ.params
model: build
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check matplotlib
	$(SIGNOFF) sim $(CONFIG) model --corner typ --out build/model/typ
	python3 tools/model_records.py --run build/model/typ/spec/model/typ --corner typ --vdd 1.2
	{ echo "# Generated by make model from the model bench at typ (extracted core); do not edit."; \
	  cat build/model/typ/spec/model/typ/model.params; } > model/typ.params

meas-test:
	python3 -m pytest -q tests

# Every configuration in signoff/, side by side: the core's short runs fill the cores that the
# amplifier's last runs leave idle. The stamp names the run for make datasheet.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: build
	@mkdir -p build/signoff
	@{ echo "commit = $$(git describe --always --dirty 2>/dev/null || echo 'not a git work tree')"; \
	   echo "date = $$(date -u +%Y-%m-%dT%H:%MZ)"; } > build/signoff/stamp.txt
	@for c in $(SIGNOFF_CONFIGS); do \
	  n=$$(basename $$c .toml); rm -f build/signoff/$$n.rc; \
	  ( $(SIGNOFF) run $$c > build/signoff/$$n.log 2>&1; echo $$? > build/signoff/$$n.rc ) & \
	done; wait; \
	bad=0; for c in $(SIGNOFF_CONFIGS); do \
	  n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/signoff/$$n.log; \
	  rc=$$(cat build/signoff/$$n.rc 2>/dev/null || echo 'no exit status'); \
	  [ "$$rc" = 0 ] || { echo "== signoff run $$c: exit $$rc"; bad=1; }; \
	done; exit $$bad

# Datasheet from the last make signoff and make model; reruns nothing
datasheet:
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 tools/datasheet.py --build build --out doc/datasheet.md

pending:
	@echo "== signoff/pending (not met yet, or not built yet)"; cat signoff/pending

# CI's test command
test:
	$(MAKE) --no-print-directory -j4 --output-sync=target build
	$(MAKE) --no-print-directory -j3 --output-sync=target meas-test kitrules-check signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
