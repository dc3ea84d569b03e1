#!/usr/bin/env bash
# Starts the afe schematic from either rail at the three locked corners and the two crossings,
# under build/studies/startup, and prints the reference's table. JOBS=N sets the runs at a time (default 5).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
study="$root/studies/startup"
build="$root/build/studies/startup"
bench="$study/startup.sp"

source "$root/studies/common.sh"
[[ -f "$root/views/sky130/afe.spice" ]] || fail "$root/views/sky130/afe.spice is missing"

rm -rf "$build"
mkdir -p "$build"

# Every run reads one copy of the netlist, so that a rebuild of the views during the study
# can't give the corners different cells.
netlist="$build/afe.spice"
cp "$root/views/sky130/afe.spice" "$netlist"

# From the bottom rail no node gets an .ic, so uic starts vdd at 0 V too and its source steps it up
# in the first step. The edge couples pb up to vdd with the mirror off, which is the state the
# start-up must leave (under a supply already on, pb would sit at 0 V and the mirror would start
# by itself). From the top rail vdd is held at its level from the start, or the same edge lifts
# pb 0.7 V above vdd.
{
    echo ".ic v(vdd)={vdd}"
    "$root/.venv/bin/python" "$study/nodes.py" "$netlist"
} > "$build/high.ic" || fail "nodes.py could not read $netlist"
grep -q 'xdut\.xbias\.su)' "$build/high.ic" || fail "nodes.py listed no su; see $build/high.ic"

starts=(low high)
runs=()
for corner in "${channel_order[@]}"; do
    for start in "${starts[@]}"; do
        run="${corner}_$start"
        runs+=("$run")
        mkdir -p "$build/$run"
        {
            head -n 1 "$bench"
            models_header ${channel_corners[$corner]}
            echo ".include $netlist"
            [[ $start == high ]] && cat "$build/high.ic"
            tail -n +2 "$bench"
        } > "$build/$run/deck.sp"
    done
done

printf '%s\n' "${runs[@]}" | xargs -P "${JOBS:-5}" -I{} sh -c \
    'cd "$1/{}" && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1 || true' _ "$build"

# The 1 mV limit on rb is our own choice for this study, not a figure of the specification.
figures=(started_us rb_error_mv pb_error_mv)
came_up=0
printf '%-8s %-5s' corner start; printf ' %12s' "${figures[@]}"; echo
for corner in "${channel_order[@]}"; do
    for start in "${starts[@]}"; do
        log="$build/${corner}_$start/run.log"
        good=yes
        printf '%-8s %-5s' "$corner" "$start"
        for figure in "${figures[@]}"; do
            found=$({ grep -E "^$figure += " "$log" || true; } | tail -n 1 | awk '{print $3}')
            if [[ -z $found ]]; then
                printf ' %12s' missing
                good=no
                continue
            elif [[ ! $found =~ ^-?[0-9]+(\.[0-9]*)?(e[-+]?[0-9]+)?$ ]]; then
                printf ' %12s' unparsed
                good=no
                continue
            fi
            printf ' %12.3f' "$found"
            if [[ $figure == rb_error_mv ]]; then
                awk -v error="$found" 'BEGIN { exit !(error <= 1 && error >= -1) }' || good=no
            fi
        done
        echo
        [[ $good == yes ]] && came_up=$((came_up + 1))
    done
done

echo "startup: $came_up of ${#runs[@]} runs came up within 1 mV"
[[ $came_up -eq ${#runs[@]} ]] || exit 1
