#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
export NUM_CORES=${NUM_CORES:-$(nproc)}
export TMPDIR=/tmp   # Yosys-ABC can hang under a long TMPDIR
# Drop a parent make's jobserver: under make test's -j the flow's make raced on its own targets
# ("No rule to make target 2_1_floorplan.sdc"). The stock flow's Makefile runs one step at a time.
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

# Flow and its DRC
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
step flow "${orfs[@]}" finish
step drc "${orfs[@]}" drc

results=$work/results/ihp-sg13g2/clkgen/base
reports=$work/reports/ihp-sg13g2/clkgen/base
logs=$work/logs/ihp-sg13g2/clkgen/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
# Setup at the slow corner, hold at the fast one, each in its own session
STA_RESULTS=$results STA_LIB=$lib/sg13g2_stdcell_slow_1p08V_125C.lib STA_CHECK=setup \
  step sta_slow openroad -exit -no_init -threads 1 "$root/flow/sta.tcl"
STA_RESULTS=$results STA_LIB=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib STA_CHECK=hold \
  step sta_fast openroad -exit -no_init -threads 1 "$root/flow/sta.tcl"

# setup_slack_ns, hold_slack_ns, violations
python3 "$root/tools/flow_figures.py" \
  --setup "$work/sta_slow.log" --hold "$work/sta_fast.log" \
  --route-log "$logs/5_2_route.log" --route-drc "$reports/5_route_drc.rpt" \
  --drc "$reports/6_drc.lyrdb" --drc-log "$logs/6_drc.log" \
  --detail "$work/figures.log"
