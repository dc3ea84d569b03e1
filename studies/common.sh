# Shared by the study scripts: fail, value, and the checks of ngspice and the kit's library.

fail() {
    echo "$(basename "$0"): $*" >&2
    exit 1
}

# start_study FOLDER: signoff and the built views checked, FOLDER emptied and the project's root
# ($root) entered
start_study() {
    command -v signoff > /dev/null || fail "signoff is not on PATH"
    [[ -f "$root/build/sky130/gds/afe.gds" ]] || fail "the views are not built; run make views"
    rm -rf "$1"
    mkdir -p "$1"
    cd "$root"
}

# laid_out_config NAME FILE: signoff's own configuration under NAME, with the afe's layout and
# wire resistance; run from the project's root
laid_out_config() {
    [[ -f signoff/afe_sky130.toml ]] || fail "signoff/afe_sky130.toml is not in $(pwd)"
    {
        echo "name = \"$1\""
        sed -e '/^name = "afe"$/,/^$/s/^layout = ""$/parasitics = "rc"/' signoff/afe_sky130.toml
    } > "$2"
    ! grep -q 'layout = ""' "$2" || fail "the afe's layout is still left out of $2"
}

# the last 'name = value' line of the run in a folder
value() {
    local found
    found=$(grep -E "^$2 += " "$1/run.log" | tail -n 1 | awk '{print $3}')
    [[ -n "$found" ]] || fail "$2 was not printed; see $1/run.log"
    echo "$found"
}

command -v ngspice > /dev/null || fail "ngspice is not on PATH"
[[ -n "${PDK_ROOT:-}" ]] || fail "PDK_ROOT is not set"
library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[[ -f "$library" ]] || fail "$library is missing"

# The locked corners and the two crossings as process, temperature, vdd and passives; the crossings
# take the passives that make them worse (slow cold with R and C high, fast hot at low supply with
# R and C low).
declare -A channel_corners=(
    [tt]="tt 27 1.8 typical" [ss_hot]="ss 85 1.62 high" [ff_cold]="ff -40 1.98 low"
    [ss_cold]="ss -40 1.62 high" [ff_hot]="ff 85 1.62 low"
)
channel_order=(tt ss_hot ff_cold ss_cold ff_hot)

# models_header PROCESS TEMP VDD PASSIVES: the models as signoff reads them, so that a study's runs
# match the benches' own
models_header() {
    local process=$1 temp=$2 vdd=$3 passives=$4 resistor rescap
    local combined="$PDK_ROOT/sky130A/libs.tech/combined"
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
}
