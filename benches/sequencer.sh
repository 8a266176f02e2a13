#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# sequencer.sh   Icarus testbench and reset test of sokbias_seq
# ------------------------------------------------------------------------------
# usage: bash benches/sequencer.sh [run folder]   (default $SIGNOFF_DIR)
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
if [[ -z $out ]]; then
    echo "sequencer.sh: no run folder given and SIGNOFF_DIR is not set" >&2
    exit 2
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)

rtl=$root/rtl/sokbias_seq.sv
model=$root/tb/sokbias_row_model.sv

fail() {
    echo "sequencer.sh: $*" >&2
    exit 1
}

# Compiles one testbench and runs it, keeping both logs in the run folder.
run() {
    local name=$1 top=$2
    iverilog -g2012 -Wall -s "$top" -o "$out/$name.vvp" "$rtl" "$model" "$root/tb/$top.sv" \
        > "$out/$name.compile.log" 2>&1 \
        || fail "compile of $top failed, see $out/$name.compile.log"
    (cd "$out" && vvp -n "$name.vvp" > "$name.log" 2>&1) \
        || fail "run of $top failed, see $out/$name.log"
}

# Reads one figure line, which must appear exactly once.
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$out/$log" || true)
    [[ -n $lines && $(wc -l <<< "$lines") -eq 1 ]] \
        || fail "no single line '$name = N' in $out/$log"
    echo "$lines"
}

run testbench sokbias_seq_tb
run reset sokbias_seq_reset_tb

failures=$(figure failures testbench.log)
unknown=$(figure unknown_after_reset reset.log)

echo "$failures"
echo "$unknown"
