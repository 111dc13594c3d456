#!/usr/bin/env bash
# InitBalanceDAC logic bench

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$run_dir" || { echo "logic_bench: cannot make $run_dir"; exit 1; }
run_dir=$(cd "$run_dir" && pwd)
cd "$run_dir" || exit 1

iverilog=${IVERILOG:-iverilog}
status=0
figures=()

# Compile a testbench, run it, and keep its figure line
bench() {
    local name=$1 figure=$2
    shift 2
    local line

    echo "logic_bench: compiling $name"
    if ! "$iverilog" -g2012 -Wall -o "$name.vvp" "$@" > "$name.compile.log" 2>&1; then
        cat "$name.compile.log"
        echo "logic_bench: $name did not compile"
        status=1
        return
    fi
    cat "$name.compile.log"

    # Hold the figure line back, so it is printed once at the end
    echo "logic_bench: running $name"
    if ! vvp -n "$name.vvp" 2>&1 | tee "$name.log" | sed -u "/^$figure = /d"; then
        echo "logic_bench: $name did not run to its end"
        status=1
        return
    fi

    line=$(grep -v '^[[:space:]]*$' "$name.log" | tail -n 1)
    if [[ ! $line =~ ^$figure\ =\ [0-9]+$ ]]; then
        echo "logic_bench: $name printed no $figure figure as its last line"
        status=1
        return
    fi
    figures+=("$line")
}

# Check the tools before anything runs
for tool in "$iverilog" vvp; do
    command -v "$tool" > /dev/null || { echo "logic_bench: $tool is not on PATH"; exit 1; }
done

bench logic_tb failures \
    "$root/benches/logic_tb.sv" "$root/model/initbalancedac_model.sv" \
    "$root/rtl/initbalancedac_control.sv"
bench reset_tb unknown_outputs \
    "$root/benches/reset_tb.sv" "$root/rtl/initbalancedac_control.sv"

for line in "${figures[@]}"; do
    echo "$line"
done
exit $status
