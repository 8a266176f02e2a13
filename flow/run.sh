#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh   OpenROAD flow of sokbias_seq and its figures
# ------------------------------------------------------------------------------
# Usage: bash flow/run.sh [TARGET...]
# Without a target the flow starts afresh. Standard output carries the three
# figures alone, because sign-off scans it for error messages.

set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$(pwd)
WORK=$ROOT/build/flow

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow Makefile in $FLOW_HOME"
[ -f rtl/sokbias_seq.sv ] || fail "rtl/sokbias_seq.sv is missing"
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk"
      WORK_HOME="$WORK" FLOW_HOME="$FLOW_HOME")

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

mkdir -p "$WORK"
if [ $# -eq 0 ]; then
    rm -rf "$WORK/results" "$WORK/logs" "$WORK/reports" "$WORK/objects"
fi

start=$(date +%s)
if ! "${flow[@]}" "$@" > "$WORK/make.log" 2>&1; then
    tail -n 20 "$WORK/make.log" >&2
    fail "the flow stopped, see build/flow/make.log"
fi
echo "flow time: $(( $(date +%s) - start )) s" >> "$WORK/make.log"

setting() {
    "${flow[@]}" -s "print-$1" 2>/dev/null | sed -n "s|^$1: ||p"
}
FLOW_RESULTS=$(setting RESULTS_DIR)
FLOW_REPORTS=$(setting REPORTS_DIR)
SLOW_LIB_FILES=$(setting SLOW_LIB_FILES)
FAST_LIB_FILES=$(setting FAST_LIB_FILES)
export FLOW_RESULTS FLOW_REPORTS SLOW_LIB_FILES FAST_LIB_FILES
[ -n "$FLOW_RESULTS" ] && [ -n "$SLOW_LIB_FILES" ] && [ -n "$FAST_LIB_FILES" ] \
    || fail "the flow's settings could not be read"

# A result older than its sources belongs to an earlier run.
final=$FLOW_RESULTS/6_final.odb
[ -f "$final" ] || fail "6_final.odb is missing"
for source in rtl/sokbias_seq.sv flow/*; do
    [ "$final" -nt "$source" ] || fail "6_final.odb is older than $source"
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

openroad -exit -no_init flow/report.tcl > "$WORK/report.log" 2>&1 \
    || fail "flow/report.tcl failed, see build/flow/report.log"

figures=""
for name in route_violations slack_slow_ns slack_fast_ns; do
    value=$(sed -n "s/^$name *= *\([^ ]*\)$/\1/p" "$WORK/report.log")
    [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] \
        || fail "no figure $name in build/flow/report.log"
    figures+="$name = $value"$'\n'
done
printf '%s' "$figures"
