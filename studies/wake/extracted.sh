#!/usr/bin/env bash
# The wake bench on the rc-extracted afe at ff, 1.98 V, 85 C with R and C low and trim 2 (the ff
# die of ff_cold at 85 C): after a power-down from its operating point and after one of 1 us, then
# SAMPLES mismatch samples (default 4) after the long one. JOBS=N runs at a time (default 6). Figures
# are read from each run folder as well, since signoff voids a run whose operating point printed
# an error on its way.
# Writes build/studies/wake-extracted/wake.md. The views must be built (make views).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
build="$root/build/studies/wake-extracted"
source "$root/studies/common.sh"
start_study "$build"

config="$build/wake.toml"
laid_out_config wake_extracted "$config"
condition=(--corner ff_cold --at temp=85 --at vdd=1.98 --at trim=2)

# A run whose wake misses, or whose operating point printed an error on its way (signoff voids it),
# makes signoff sim exit 1. The figures that ngspice printed in each run folder are the record.
status=0
signoff sim "build/studies/wake-extracted/wake.toml" wake "${condition[@]}" --at tdown=0,1u --samples 0 \
    -j "${JOBS:-6}" --out "$build/nominal" > "$build/nominal.log" 2>&1 || status=$?
grep -q "Schematic of afe" "$build/nominal.log" && fail "signoff ran the afe's schematic; see $build/nominal.log"

samples_status=0
signoff sim "build/studies/wake-extracted/wake.toml" wake "${condition[@]}" --at tdown=0 --samples "${SAMPLES:-4}" \
    -j "${JOBS:-6}" --out "$build/samples" > "$build/samples.log" 2>&1 || samples_status=$?

figures="fine_left|gain_mv_fc|coarse_us|release_us|residual_mv|vref_error_mv|left|wake_us"
runs=("$build"/nominal/spec/wake/*/ "$build"/samples/spec/wake/*_sample_*/)
(( ${#runs[@]} == 2 + ${SAMPLES:-4} )) || fail "expected $(( 2 + ${SAMPLES:-4} )) run folders, found ${#runs[@]}"
{
    echo "# The wake bench on the rc-extracted afe at ff, 1.98 V, 85 C, R and C low, trim 2"
    echo
    echo "signoff sim (exit status $status nominal, $samples_status samples):"
    echo
    grep -hE '^(wake|row) ' "$build/nominal.log" "$build/samples.log" | sed 's/^/    /'
    echo
    echo "What ngspice printed in each run:"
    echo
    for folder in "${runs[@]}"; do
        [[ -f "$folder/run.log" ]] || fail "$folder has no run.log"
        echo "    $(basename "$folder"): $(grep -E "^($figures) += " "$folder/run.log" | awk '!seen[$1]++ {printf "%s %s  ", $1, $3}' || true)"
        grep -hE '^(wake:|Error:)' "$folder/run.log" | sort -u | sed 's/^/        /' || true
    done
} | tee "$build/wake.md"
