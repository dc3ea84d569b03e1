#!/usr/bin/env bash
# Runs the wake bench on the afe schematic at the three locked corners, the two crossings and ff at
# 1.98 V and 85 C with R and C low, for the built boost (scheme A) and for held filter capacitors
# without boost (scheme B), with the noise bench at tt and ss_hot, under build/studies/wake. JOBS=N
# sets the runs at a time (default 5).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
build="$root/build/studies/wake"
bench="$root/benches/wake.sp"

source "$root/studies/common.sh"
[[ -f "$root/views/sky130/afe.spice" ]] || fail "$root/views/sky130/afe.spice is missing"

# the fast, hot die at the highest supply as well, where the fine phase's latch once stayed clear
channel_corners[ff_high]="ff 85 1.98 low"
wake_order=("${channel_order[@]}" ff_high)

rm -rf "$build"
mkdir -p "$build/boost" "$build/held"
cp "$root/views/sky130/afe.spice" "$build/boost/afe.spice"
"$root/.venv/bin/python" "$root/studies/wake/held.py" "$build/held/afe.spice" > "$build/held/area.txt" \
    || fail "held.py could not write scheme B's netlist"

# wake runs at every corner, noise runs at tt and ss_hot, one folder each
runs=()
for scheme in boost held; do
    for corner in "${wake_order[@]}"; do
        folder="$build/$scheme/$corner"
        mkdir -p "$folder"
        models_header ${channel_corners[$corner]} > "$folder/header.spice"
        { head -n 1 "$bench"; cat "$folder/header.spice"; echo ".include $build/$scheme/afe.spice"; tail -n +2 "$bench"; } \
            > "$folder/deck.sp"
        runs+=("wake $folder")
    done
    for corner in tt ss_hot; do
        runs+=("noise $build/$scheme/$corner")
    done
done

run_one() {
    local kind=$1 folder=$2
    cd "$folder"
    if [[ $kind == wake ]]; then
        OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1 || true
    else
        OMP_NUM_THREADS=1 "$root/.venv/bin/python" "$root/studies/noise/breakdown.py" header.spice \
            "$(dirname "$folder")/afe.spice" "$folder/noise" > breakdown.txt 2>&1 || true
    fi
}
export -f run_one
export root
printf '%s\n' "${runs[@]}" | xargs -P "${JOBS:-5}" -I{} bash -c 'run_one {}'

figures=(wake_us release_us coarse_us residual_mv drift_mv_us vref_error_mv out_5us_mv gain_mv_fc wake_ua)
for scheme in boost held; do
    echo "scheme: $scheme"
    printf '%-8s' corner; printf ' %14s' "${figures[@]}"; echo
    for corner in "${wake_order[@]}"; do
        printf '%-8s' "$corner"
        for figure in "${figures[@]}"; do
            found=$(tr '\r' '\n' < "$build/$scheme/$corner/run.log" | grep -E "^$figure += " | tail -n 1 | awk '{print $3}')
            printf ' %14s' "${found:-missing}"
        done
        echo
    done
    for corner in tt ss_hot; do
        echo "noise at $corner, in electrons:"
        grep -q "^enc_e = " "$build/$scheme/$corner/breakdown.txt" || echo "missing; see $build/$scheme/$corner/breakdown.txt"
        cat "$build/$scheme/$corner/breakdown.txt"
    done
done
echo "scheme B's changes, by gate area:"
cat "$build/held/area.txt"
