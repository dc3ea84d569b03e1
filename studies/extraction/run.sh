#!/usr/bin/env bash
# Extracts every sky130 cell with wire resistance, the afe laid out whole, and counts the elements
# of each netlist, with the resistors on each supply net. Writes build/studies/extraction/counts.md.
# The views must be built (make views).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
build="$root/build/studies/extraction"
source "$root/studies/common.sh"
command -v signoff > /dev/null || fail "signoff is not on PATH"
[[ -f "$root/build/sky130/gds/afe.gds" ]] || fail "the views are not built; run make views"

rm -rf "$build"
mkdir -p "$build"
cd "$root"

# signoff's own configuration, with the afe's layout and wire resistance in every cell
config="$build/extraction.toml"
{
    echo 'name = "extraction"'
    sed -e '/^name = "afe"$/,/^$/s/^layout = ""$/parasitics = "rc"/' signoff/afe_sky130.toml
} > "$config"
grep -q 'layout = ""' "$config" && fail "the afe's layout is still left out of $config"

cells=(csa_input csa_feedback csa shaper bias afe)
signoff extract "build/studies/extraction/extraction.toml" "${cells[@]}" > "$build/extract.log" 2>&1 \
    || fail "signoff extract failed; see $build/extract.log"
netlists=()
for cell in "${cells[@]}"; do netlists+=("build/extracted/$cell.spice"); done
"$root/.venv/bin/python" "$root/studies/extraction/count.py" "${netlists[@]}" | tee "$build/counts.md"
