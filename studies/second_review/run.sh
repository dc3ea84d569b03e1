#!/usr/bin/env bash
# Runs the second-review decks under build/studies/second_review and prints their figures.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
study="$root/studies/second_review"
build="$root/build/studies/second_review"

decks=(sg13g2_first_stage sg13g2_first_stage_headroom sky130_poly_noise sky130_sink_noise)
declare -A figures=(
    [sg13g2_first_stage]="m1_white_nv a_white_nv b_white_nv ratio_a ratio_b"
    [sg13g2_first_stage_headroom]="m1_margin_85c sink_margin_85c m1_margin_minus40c sink_margin_minus40c"
    [sky130_poly_noise]="xhigh_r_ohm xhigh_nv xhigh_4ktr_nv xhigh_ratio high_r_ohm high_nv high_4ktr_nv high_ratio"
    [sky130_sink_noise]="gm_rs m1_white_nv rs_nv rs_share sink_share"
)

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

# tools and kits
command -v ngspice > /dev/null || fail "ngspice is not on PATH"
[[ -n "${PDK_ROOT:-}" ]] || fail "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2 and sky130A"
for kit in ihp-sg13g2 sky130A; do
    [[ -d "$PDK_ROOT/$kit" ]] || fail "kit folder $PDK_ROOT/$kit is missing"
done
sg13g2_init="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
sky130_init="$PDK_ROOT/sky130A/libs.tech/ngspice/spinit"
[[ -f "$sg13g2_init" ]] || fail "$sg13g2_init is missing"
[[ -f "$sky130_init" ]] || fail "$sky130_init is missing"
pdk_root_escaped=$(printf '%s' "$PDK_ROOT" | sed 's/[\\|&]/\\&/g')

for deck in "${decks[@]}"; do
    folder="$build/$deck"
    rm -rf "$folder"
    mkdir -p "$folder"
    sed "s|@PDK_ROOT@|$pdk_root_escaped|g" "$study/$deck.cir" > "$folder/$deck.cir"

    # The SG13G2 .spiceinit loads the OSDI models through $PDK_ROOT/$PDK, so PDK is set per run.
    case $deck in
        sg13g2_*)
            cp "$sg13g2_init" "$folder/.spiceinit"
            run_pdk=ihp-sg13g2
            ;;
        sky130_*)
            cp "$sky130_init" "$folder/.spiceinit"
            run_pdk=sky130A
            ;;
    esac

    if ! (cd "$folder" && PDK=$run_pdk ngspice -b "$deck.cir" > "$deck.log" 2>&1); then
        fail "ngspice failed on $deck; see $folder/$deck.log"
    fi
    if grep -Eiq '^[[:space:]]*error\b|fatal' "$folder/$deck.log"; then
        fail "ngspice reported an error in $deck; see $folder/$deck.log"
    fi

    # every figure exactly once, as a finite number
    for name in ${figures[$deck]}; do
        lines=$(grep -E "^$name = [-+]?[0-9][0-9.]*(e[-+]?[0-9]+)?[[:space:]]*$" "$folder/$deck.log" || true)
        [[ -n "$lines" ]] || fail "$deck did not print $name; see $folder/$deck.log"
        [[ $(wc -l <<< "$lines") -eq 1 ]] || fail "$deck printed $name more than once"
        echo "$deck: $(tr -s ' ' <<< "$lines" | sed 's/[[:space:]]*$//')"
    done
done
