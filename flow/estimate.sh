#!/usr/bin/env bash
# Synthesis timing estimate
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_dir=$root/flow
build=${ESTIMATE_BUILD:-$root/build/estimate}
corners=${CORNERS:-"ss_100C_1v60 ff_n40C_1v95"}

# Find the tools and the kit, and stop if any is missing
: "${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds sky130A}"
for tool in yosys openroad; do
    command -v "$tool" > /dev/null || { echo "estimate: $tool is not on PATH" >&2; exit 1; }
done
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for file in "$FLOW_HOME/scripts/abc_speed.script" "$FLOW_HOME/platforms/sky130hd/config.mk"; do
    [ -f "$file" ] || { echo "estimate: $file is missing" >&2; exit 1; }
done

# Take the stock flow's settings for sky130hd, with the project's SYNTH_ARGS
# The project's flow sets SYNTH_ARGS = -noabc: with the stock flow's empty SYNTH_ARGS, synth's own abc pass
# maps the filter's products before the adder mapping, into ripple chains of half and full adders (the note on
# the loop filter's path at the slow corners). An explicit SYNTH_ARGS, empty too, takes its place.
export SYNTH_ARGS=${SYNTH_ARGS--noabc}
dont_use_make=$(mktemp "${TMPDIR:-/tmp}/estimate_dont_use.XXXXXX")
trap 'rm -f "$dont_use_make"' EXIT
printf 'PLATFORM_DIR := %s\ninclude %s\nprint-dont-use:\n\t@echo $(DONT_USE_CELLS)\n' \
    "$FLOW_HOME/platforms/sky130hd" "$FLOW_HOME/platforms/sky130hd/config.mk" > "$dont_use_make"
export ESTIMATE_DONT_USE
ESTIMATE_DONT_USE=$(make --no-print-directory -f "$dont_use_make" print-dont-use)
[ -n "$ESTIMATE_DONT_USE" ] || { echo "estimate: no DONT_USE_CELLS in the platform's config.mk" >&2; exit 1; }

# Pass the first clock period of the constraints to abc, as the stock flow does
export ESTIMATE_SDC=$flow_dir/hunker_tick_logic.sdc
export ESTIMATE_ABC_PERIOD
ESTIMATE_ABC_PERIOD=$(sed -nE 's/^set\s+clk_period\s+(\S+).*|.*-period\s+(\S+).*/\1\2/p' "$ESTIMATE_SDC" | head -1 | awk '{print $1}')
export ESTIMATE_SOURCES
ESTIMATE_SOURCES=$(ls "$root"/rtl/*.sv | tr '\n' ' ')

commit=$(git -C "$root" rev-parse --short HEAD)
git -C "$root" diff --quiet HEAD -- rtl flow || commit="$commit+changes"
mkdir -p "$build"
echo "estimate: commit $commit, corners $corners"

# Synthesise and repair at each corner
summaries=()
for corner in $corners; do
    out=$build/$corner
    rm -rf "$out"
    mkdir -p "$out"
    export ESTIMATE_CORNER=$corner
    export ESTIMATE_LIB=$lib_dir/sky130_fd_sc_hd__$corner.lib
    export ESTIMATE_OUT=$out
    [ -f "$ESTIMATE_LIB" ] || { echo "estimate: $ESTIMATE_LIB is missing" >&2; exit 1; }

    echo "estimate: $corner synthesis, log in $out/synth.log"
    /usr/bin/time -f "%U %S" -o "$out/synth.time" yosys -c "$flow_dir/synth.tcl" 2>&1 \
        | tee "$out/synth.log" | grep --line-buffered '^synth:' | sed -u "s/^/  /" \
        || { tail -n 20 "$out/synth.log"; echo "estimate: $corner synthesis failed" >&2; exit 1; }

    echo "estimate: $corner timing repair, log in $out/sta.log"
    /usr/bin/time -f "%U %S" -o "$out/sta.time" openroad -exit -no_init "$flow_dir/sta.tcl" 2>&1 \
        | tee "$out/sta.log" | grep --line-buffered '^sta:' | sed -u "s/^/  /" \
        || { tail -n 20 "$out/sta.log"; echo "estimate: $corner timing repair failed" >&2; exit 1; }
    [ -s "$out/summary.txt" ] || { echo "estimate: $corner wrote no summary" >&2; exit 1; }

    synth_cpu=$(awk '{printf "%.0f", $1 + $2}' "$out/synth.time")
    sta_cpu=$(awk '{printf "%.0f", $1 + $2}' "$out/sta.time")
    summaries+=("$(cat "$out/summary.txt") (CPU synthesis ${synth_cpu} s, STA ${sta_cpu} s)")
done

# Print a line a corner
{
    echo "commit $commit"
    printf '%s\n' "${summaries[@]}"
} > "$build/summary.txt"
echo "estimate: summary (an estimate without placement and with negligible wire RC, not the flow)"
sed "s/^/  /" "$build/summary.txt"
