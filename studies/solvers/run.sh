#!/usr/bin/env bash
# Each bench once at tt under KLU and once under Sparse, ngspice's default solver, with signoff's
# own runs: input, csa and shaper on their extracted cells, the channel's benches on the afe
# schematic. Logs and times under build/studies/solvers. The views must be built (make views).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
build="$root/build/studies/solvers"
source "$root/studies/common.sh"
start_study "$build"

extracted=(input csa shaper)
schematic=(supply wake noise pulse inl psrr)

# one configuration per solver, signoff's own with its name and options changed and the channel's
# benches that it does not list yet
for solver in klu sparse; do
    options=$([[ $solver == klu ]] && echo klu || true)
    config="$build/$solver.toml"
    sed -e "s/^options = .*/options = \"$options\"/" signoff/afe_sky130.toml > "$config"
    grep -q '^options = ' "$config" || fail "signoff/afe_sky130.toml sets no [spice] options"
    printf 'name = "solvers_%s"\n' "$solver" | cat - "$config" > "$config.new" && mv "$config.new" "$config"
    for bench in pulse inl psrr; do
        grep -q "^name = \"$bench\"" "$config" || printf '\n[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\n' "$bench" "$bench" >> "$config"
    done
done

run() {
    local solver=$1 bench=$2
    shift 2
    local log="$build/$solver.$bench.log"
    local status=0
    /usr/bin/time -f "time: cpu %U s, wall %e s" signoff sim "build/studies/solvers/$solver.toml" "$bench" \
        --corner tt --samples 0 "$@" > "$log" 2>&1 || status=$?
    # the figures are the record; a voided run prints its error on the same line, so each line
    # needs a figure
    grep -qE "^$bench tt" "$log" || fail "signoff sim of $bench under $solver printed no figures; see $log"
    grep -E "^$bench tt" "$log" | grep -vqE "^$bench tt[^:]*: [a-z_0-9]+=" \
        && fail "signoff sim of $bench under $solver voided a run; see $log"
    grep -E "^$bench tt" "$log" | sed "s/^/$solver $bench: /"
    # a row the deck does not print yet (signoff/pending) makes signoff sim exit 1; say so
    if (( status != 0 )); then
        echo "$solver $bench: signoff sim exited $status, with these rows:"
        grep -E '^row .*(not measured|failed)' "$log" || fail "signoff sim of $bench under $solver failed; see $log"
    fi
    grep '^time:' "$log"
}

for solver in klu sparse; do
    for bench in "${extracted[@]}"; do run "$solver" "$bench"; done
    for bench in "${schematic[@]}"; do run "$solver" "$bench" --schematic; done
done
