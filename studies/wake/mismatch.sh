#!/usr/bin/env bash
# The wake bench on the afe schematic at ff, 1.98 V, 85 C with R and C low and trim 2, over SAMPLES
# mismatch samples (default 30), after a power-down from its operating point and after one of 1 us.
# Figures are read from each run folder, since signoff voids a run whose operating point printed an
# error on its way. JOBS=N runs at a time (default: the cores). Writes build/studies/wake-mismatch/wake.md.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
build="$root/build/studies/wake-mismatch"
source "$root/studies/common.sh"
[[ -f "$root/views/sky130/afe.spice" ]] || fail "$root/views/sky130/afe.spice is missing"
rm -rf "$build"
mkdir -p "$build"
cd "$root"

samples=${SAMPLES:-30}
figures="gain_mv_fc|coarse_us|release_us|residual_mv|left|wake_us"
{
    echo "# The wake bench on the afe schematic at ff, 1.98 V, 85 C, R and C low, trim 2, $samples samples"
    for tdown in 0 1u; do
        status=0
        signoff sim signoff/afe_sky130.toml wake --corner ff_cold --at temp=85 --at vdd=1.98 --at trim=2 \
            --at tdown=$tdown --samples "$samples" -j "${JOBS:-$(nproc)}" --out "$build/tdown_$tdown" \
            > "$build/tdown_$tdown.log" 2>&1 || status=$?
        grep -q "Schematic of afe" "$build/tdown_$tdown.log" || fail "signoff did not run the afe's schematic; see $build/tdown_$tdown.log"
        runs=("$build/tdown_$tdown"/spec/wake/*_sample_*/)
        (( ${#runs[@]} == samples )) || fail "expected $samples sample folders after tdown $tdown, found ${#runs[@]}"
        echo
        echo "tdown $tdown (signoff sim exit status $status):"
        echo
        opened=0 voided=0 woke=0
        for number in $(seq 1 "$samples"); do
            log=$(ls "$build/tdown_$tdown"/spec/wake/*_sample_"$number"/run.log)
            # a run may lack any of these lines, which is what the record shows
            line=$(grep -E "^($figures) += " "$log" | awk '!seen[$1]++ {printf "%s %s  ", $1, $3}' || true)
            errors=$(grep -E '^Error:' "$log" | sort -u | head -n 2 | tr '\n' ' ' || true)
            grep -qE '^release_us += ' "$log" && opened=$((opened + 1))
            [[ -n "$errors" ]] && voided=$((voided + 1))
            wake=$(grep -E '^wake_us += ' "$log" | awk '{print $3}' || true)
            [[ -z "$errors" && -n "$wake" ]] && awk -v w="$wake" 'BEGIN { exit !(w <= 5) }' && woke=$((woke + 1))
            echo "    sample $number: $line${errors:+ [$errors]}"
        done
        echo
        echo "    fine reset opened in $opened of $samples, wake_us at most 5 us in $woke, voided by an error in $voided"
    done
} | tee "$build/wake.md"
