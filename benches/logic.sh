#!/usr/bin/env bash
# Sequencer and adaptive threshold testbenches and the reset test, in Icarus
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work"
else
    mkdir -p "$root/build"
    work=$(mktemp -d "$root/build/logic.XXXXXX")
fi

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "logic: $tool is not on the PATH" >&2; exit 1; }
done

sources=("$root/rtl/sequencer.sv" "$root/rtl/adaptive_threshold.sv" "$root/rtl/weapex_logic.sv")

# Only the two figure lines go to stdout. Detail lines carry no equals sign,
# so nothing else can be read as a figure. Each bench leaves its count in value.
value=
run_bench() {
    local top=$1 figure=$2
    local log="$work/$top.log"

    if ! iverilog -g2012 -Wall -I "$root/tb" -o "$work/$top.vvp" -s "$top" \
            "$root/tb/$top.sv" "${sources[@]}" > "$work/$top.compile.log" 2>&1; then
        cat "$work/$top.compile.log" >&2
        echo "logic: $top did not compile" >&2
        exit 1
    fi

    if ! vvp -n "$work/$top.vvp" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "logic: $top did not finish" >&2
        exit 1
    fi

    local found
    found=$(grep -cE "^$figure = [0-9]+$" "$log" || true)
    if [[ $found != 1 ]]; then
        tail -n 20 "$log" >&2
        echo "logic: $top printed $found summary lines for $figure, not one" >&2
        exit 1
    fi

    grep -E '^(FAIL|unknown:) ' "$log" >&2 || true
    value=$(grep -oP "^$figure = \K[0-9]+$" "$log")
}

run_bench sequencer_tb failures
sequencer_failures=$value
run_bench adaptive_tb failures
adaptive_failures=$value
run_bench sequencer_reset_tb unknown_outputs
unknown_outputs=$value

echo "failures = $((sequencer_failures + adaptive_failures))"
echo "unknown_outputs = $unknown_outputs"
