#!/usr/bin/env bash
# clkgen.sh: the clock generator (rtl/clkgen.sv) through the kit's stock OpenROAD flow (ORFS,
# ihp-sg13g2, flow/config.mk: read_slang, slow and fast corners, fill cells) to a routed, filled
# block and the flow's KLayout DRC; then the routed block timed at each corner on its own
# (flow/sta.tcl) and the figures read from the reports (tools/flow_figures.py). Prints only
#   setup_slack_ns = X   worst setup slack at the slow corner, late derate 1.05
#   hold_slack_ns = Y    worst hold slack at the fast corner, early derate 0.95
#   violations = N       the detailed router's, its antenna check's and the DRC step's, summed
#                        (the DRC's chip-level density rules apart: tools/flow_figures.py)
# and exits non-zero if any step fails or any figure can't be read. Everything it writes goes
# to build/flow/ (emptied first); its logs are build/flow/*.log.
#   NUM_CORES   cores for the flow (default: nproc)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
export NUM_CORES=${NUM_CORES:-$(nproc)}
export TMPDIR=/tmp   # Yosys-ABC can hang under a long TMPDIR
# Run from inside a parallel make (make test runs the sign-off beside the tests with -j), the
# flow's make inherited the jobserver and raced on its own targets ("No rule to make target
# 2_1_floorplan.sdc", clean-clone .ci/run): the stock flow's Makefile runs one step at a time.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEFILES

rm -rf "$work"
mkdir -p "$work"
cd "$work"   # anything the flow drops in its working folder stays under build/flow

step() {  # step NAME COMMAND...: run, log to NAME.log, and stop the script with its tail on failure
  local name=$1; shift
  if ! "$@" > "$work/$name.log" 2>&1; then
    echo "clkgen.sh: $name failed (build/flow/$name.log):" >&2
    tail -n 30 "$work/$name.log" >&2
    exit 1
  fi
}

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
step flow "${orfs[@]}" finish
step drc "${orfs[@]}" drc

results=$work/results/ihp-sg13g2/clkgen/base
reports=$work/reports/ihp-sg13g2/clkgen/base
logs=$work/logs/ihp-sg13g2/clkgen/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
STA_RESULTS=$results STA_LIB=$lib/sg13g2_stdcell_slow_1p08V_125C.lib STA_CHECK=setup \
  step sta_slow openroad -exit -no_init -threads 1 "$root/flow/sta.tcl"
STA_RESULTS=$results STA_LIB=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib STA_CHECK=hold \
  step sta_fast openroad -exit -no_init -threads 1 "$root/flow/sta.tcl"

python3 "$root/tools/flow_figures.py" \
  --setup "$work/sta_slow.log" --hold "$work/sta_fast.log" \
  --route-log "$logs/5_2_route.log" --route-drc "$reports/5_route_drc.rpt" \
  --drc "$reports/6_drc.lyrdb" --drc-log "$logs/6_drc.log" \
  --detail "$work/figures.log"
