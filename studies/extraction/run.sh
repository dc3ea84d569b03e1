#!/usr/bin/env bash
# Extracts every sky130 cell with wire resistance, the afe laid out whole, and counts the elements
# of each netlist, with the resistors on each supply net. Writes build/studies/extraction/counts.md.
# The views must be built (make views).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
build="$root/build/studies/extraction"
source "$root/studies/common.sh"
start_study "$build"

config="$build/extraction.toml"
laid_out_config extraction "$config"

cells=(csa_input csa_feedback csa shaper bias afe)
signoff extract "build/studies/extraction/extraction.toml" "${cells[@]}" > "$build/extract.log" 2>&1 \
    || fail "signoff extract failed; see $build/extract.log"
netlists=()
for cell in "${cells[@]}"; do netlists+=("build/extracted/$cell.spice"); done
"$root/.venv/bin/python" "$root/studies/extraction/count.py" "${netlists[@]}" | tee "$build/counts.md"
