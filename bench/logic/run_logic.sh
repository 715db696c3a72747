#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_logic.sh  logic bench and reset test of test_control in Icarus
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/../.."

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
iverilog_bin="${IVERILOG:-iverilog}"

# Compiles a top from rtl/test_control.sv and one bench file, runs it, and
# prints the figure line that it must end with.
run_bench() {
    local top="$1" source="$2" figure="$3"
    local image="$out/$top.vvp" log="$out/$top.log"

    if ! "$iverilog_bin" -g2012 -o "$image" -s "$top" rtl/test_control.sv "$source"; then
        echo "logic: $top does not compile" >&2
        return 1
    fi
    if ! vvp -n "$image" > "$log" 2>&1; then
        cat "$log"
        echo "logic: $top did not run to the end" >&2
        return 1
    fi
    grep -v "^$figure = " "$log"

    local line
    line=$(grep -E "^$figure = [0-9]+\$" "$log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "logic: $top printed no $figure line" >&2
        return 1
    fi
    echo "$line"
}

status=0
run_bench test_control_bench bench/logic/test_control_bench.sv failures || status=1
run_bench test_control_reset bench/logic/test_control_reset.sv unknowns || status=1
exit $status
