SPRQUAD := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = clkgen
export DESIGN_NICKNAME = clkgen
export PLATFORM        = ihp-sg13g2

# SystemVerilog through read_slang, Yosys's built-in slang front end (ORFS: SYNTH_HDL_FRONTEND).
export VERILOG_FILES      = $(SPRQUAD)/rtl/clkgen.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SPRQUAD)/flow/clkgen.sdc

# The flow repairs setup at the slow corner and hold at the fast one: the kit's standard-cell
# Liberty at 1.08 V / 125 C and 1.32 V / -40 C, the ends of the 1.08-1.32 V supply.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: a 60 um core, 20 um inside the die for the platform's power ring on TopMetal1 and
# TopMetal2 (4.5 um off the core, two 5 um rings); its TopMetal stripes (offset 13.6 um, 40 um
# of straps) need a core wider than 54 um (a 40 um core stops with PDN-0185). The block, 74
# cells (20 flops) and 1530 um2 after repair, fills 45% of it.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80

# Routing tracks on the cells' grid (0.48 um across, 0.42 um up, Metal1 to Metal5) and a
# global-routing layer adjustment of 0.3 (flow/tracks.tcl, flow/fastroute.tcl): the platform's
# own tracks miss the cells' grid.
export MAKE_TRACKS  = $(SPRQUAD)/flow/tracks.tcl
export FASTROUTE_TCL = $(SPRQUAD)/flow/fastroute.tcl

# Clock tree: the libraries' fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells only: the decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Metal density fill (the platform's fill.json, Metal1 to TopMetal2) after routing.
export USE_FILL = 1

# The detailed router's seed, the flow's only one.
export OR_SEED = 1
