#!/usr/bin/env bash
set -uo pipefail

dir=${1:?usage: tb/clkgen_bench.sh DIR SEED...}
shift
[ $# -gt 0 ] || { echo "clkgen-bench: no seeds given" >&2; exit 1; }
seeds=("$@")
summary="$dir/summary.txt"
: > "$summary"

# A failed run stops the script with no figure
die() { echo "clkgen-bench: $*" >&2; exit 1; }

# run NAME CMD...: output in DIR/NAME.log
run() {
    local name=$1
    shift
    "$@" > "$dir/$name.log" 2>&1 || { cat "$dir/$name.log" >&2; die "$name: '$*' exited non-zero"; }
}

# figure NAME KEY: N of the one line "KEY = N" in DIR/NAME.log
figure() {
    local log="$dir/$1.log" n
    n=$(grep -cE "^$2 = [0-9]+\$" "$log")
    [ "$n" = 1 ] || die "$1: $n lines '$2 = N' in $log, not one"
    sed -nE "s/^$2 = ([0-9]+)\$/\\1/p" "$log"
}

# failures: the bench in both simulators and the model; reset_failures: every reset run
failures=0
reset_failures=0

# Bench: Icarus, then Verilator (registers random, seed 1). Both must reach the end of the
# stimulus, 65 releases.
run main_icarus vvp -n "$dir/main.vvp"
run main_verilator "$dir/vl_main/Vclkgen_tb" +verilator+rand+reset+2 +verilator+seed+1
for name in main_icarus main_verilator; do
    grep -qE '^clkgen_tb: [0-9]+ clocks, 65 releases of the reset$' "$dir/$name.log" \
        || die "$name: the bench did not reach its end (see $dir/$name.log)"
    n=$(figure "$name" failures) || exit 1
    echo "$name failures $n" >> "$summary"
    failures=$((failures + n))
done

# Model around the clock generator: gain and sign against Cin / Cfb, no railed output, its phases
run model_verilator "$dir/vl_model/Vtb_sprquad" "+params=$dir/model.params" +vdd=1.2 +vsig=3e-3 \
    +fsig=1e3 +tstop=3e-3 +tstep=1e-6 "+out=$dir/model.dat" +check
grep -qE '^tb_sprquad: checked to ' "$dir/model_verilator.log" \
    || die "model_verilator: the model's bench did not reach its end (see $dir/model_verilator.log)"
n=$(figure model_verilator failures) || exit 1
echo "model_verilator failures $n" >> "$summary"
failures=$((failures + n))

# Reset test: Icarus; Verilator with registers all 0, all 1, and random at each seed
runs=(reset_icarus)
run reset_icarus vvp -n "$dir/reset.vvp"
run reset_verilator_zeros "$dir/vl_reset/Vclkgen_reset_tb" +verilator+rand+reset+0
run reset_verilator_ones "$dir/vl_reset/Vclkgen_reset_tb" +verilator+rand+reset+1
runs+=(reset_verilator_zeros reset_verilator_ones)
for s in "${seeds[@]}"; do
    run "reset_verilator_seed$s" "$dir/vl_reset/Vclkgen_reset_tb" +verilator+rand+reset+2 \
        "+verilator+seed+$s"
    runs+=("reset_verilator_seed$s")
done
for name in "${runs[@]}"; do
    grep -qE '^clkgen_reset_tb: released at ' "$dir/$name.log" \
        || die "$name: the reset test did not reach its end (see $dir/$name.log)"
    n=$(figure "$name" reset_failures) || exit 1
    echo "$name reset_failures $n" >> "$summary"
    reset_failures=$((reset_failures + n))
done

# The two figures, nothing else
echo "failures = $failures"
echo "reset_failures = $reset_failures"
