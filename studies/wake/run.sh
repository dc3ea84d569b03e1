#!/usr/bin/env bash
# Runs the wake bench on the afe schematic at the three locked corners and the two crossings,
# under build/studies/wake, and prints the timing table. JOBS=N sets the runs at a time (default 5).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
build="$root/build/studies/wake"
netlist="$root/views/sky130/afe.spice"
bench="$root/benches/wake.sp"

source "$root/studies/common.sh"
[[ -f "$netlist" ]] || fail "$netlist is missing"
combined="$PDK_ROOT/sky130A/libs.tech/combined"

rm -rf "$build"
mkdir -p "$build"

# process, temperature, supply and the passives' corner; the crossings take the passives that
# make them worse (slow cold with R and C high, fast hot at low supply with R and C low)
declare -A corners=(
    [tt]="tt 27 1.8 typical" [ss_hot]="ss 85 1.62 high" [ff_cold]="ff -40 1.98 low"
    [ss_cold]="ss -40 1.62 high" [ff_hot]="ff 85 1.62 low"
)
order=(tt ss_hot ff_cold ss_cold ff_hot)

# the models as signoff reads them, so that these runs match the bench's own
header() {
    local process=$1 temp=$2 vdd=$3 passives=$4 resistor rescap
    case $passives in
        typical) resistor=nom; rescap=res_typical__cap_typical ;;
        *) resistor=$passives; rescap=res_${passives}__cap_$passives ;;
    esac
    echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    echo ".include $combined/continuous/parameters_fet_$process.spice"
    echo ".include $combined/continuous/parameters_res_$resistor.spice"
    echo ".include $combined/continuous/parameters_cap_$resistor.spice"
    for part in global fet bjt diodes resistors capacitors; do
        echo ".include $combined/continuous/models_$part.spice"
    done
    echo ".include $combined/corners/$process.spice"
    echo ".include $combined/corners/$process/specialized_cells.spice"
    echo ".include $combined/rescap/$rescap.spice"
    echo ".include $combined/rescap/${rescap}__lin.spice"
    echo ".option seed=1"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    echo ".include $netlist"
}

for corner in "${order[@]}"; do
    mkdir -p "$build/$corner"
    { head -n 1 "$bench"; header ${corners[$corner]}; tail -n +2 "$bench"; } > "$build/$corner/deck.sp"
done

printf '%s\n' "${order[@]}" | xargs -P "${JOBS:-5}" -I{} sh -c \
    'cd "$1/{}" && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1 || true' _ "$build"

figures=(wake_us release_us coarse_us residual_mv drift_mv_us vref_error_mv out_5us_mv gain_mv_fc)
printf '%-8s' corner; printf ' %14s' "${figures[@]}"; echo
for corner in "${order[@]}"; do
    printf '%-8s' "$corner"
    for figure in "${figures[@]}"; do
        found=$(grep -E "^$figure += " "$build/$corner/run.log" | tail -n 1 | awk '{print $3}')
        printf ' %14s' "${found:-missing}"
    done
    echo
done
