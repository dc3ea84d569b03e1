#!/usr/bin/env bash
# Runs the csa cell study under build/studies/csa_cell and prints its tables. JOBS=N sets the
# number of ngspice runs at a time (default 4).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
study="$root/studies/csa_cell"
build="$root/build/studies/csa_cell"
views="$root/views/sky130"

source "$root/studies/common.sh"
for cell in csa_input csa_feedback csa; do
    [[ -f "$views/$cell.spice" ]] || fail "$views/$cell.spice is missing"
done

rm -rf "$build"
mkdir -p "$build"

# the cell with its loop broken: the follower's side of csa_out becomes the port y
awk '
    /^\.subckt csa / { inside = 1; sub(/^\.subckt csa in out/, ".subckt csa_loop in out y"); print; next }
    inside && /^\.ends/ { inside = 0; sub(/csa$/, "csa_loop"); print; next }
    inside && /^X(Mfollower_[0-9]+|Sfollower|SbypassN|SbypassP) / { for (i = 2; i <= NF; i++) if ($i == "out") $i = "y" }
    inside { print }
' "$views/csa.spice" > "$build/csa_loop.spice"
[[ $(grep -c ' y ' "$build/csa_loop.spice") -eq 8 ]] || fail "the loop break did not find the follower's eight connections"

# the locked corners, the two crossings, and ff at 1.98 V and 85 C, where in sits highest
declare -A corners=(
    [tt]="tt 27 1.8" [ss_hot]="ss 85 1.62" [ff_cold]="ff -40 1.98" [ss_cold]="ss -40 1.62" [ff_hot]="ff 85 1.62"
    [ff_hot_high]="ff 85 1.98"
)
order=(tt ss_hot ff_cold ss_cold ff_hot ff_hot_high)

# deck NAME CORNER PARAMETERS BODY CONTROL [NETLIST]
deck() {
    local name=$1 corner=$2 parameters=$3 body=$4 control=$5 netlist=${6:-$views/csa.spice}
    read -r process temp vdd <<< "${corners[$corner]}"
    mkdir -p "$build/$name"
    {
        echo "* csa cell study: $name"
        echo ".lib $library $process"
        echo ".temp $temp"
        echo ".param vdd=$vdd $parameters"
        echo ".include $views/csa_input.spice"
        echo ".include $views/csa_feedback.spice"
        echo ".include $netlist"
        awk 'started || !/^\*/ { started = 1; print }' "$study/$body"
        cat "$study/$control"
    } > "$build/$name/deck.sp"
    echo "$name" >> "$build/runs"
}

declare -A states=([amplification]="rst=0 fine=0" [reset]="rst={vdd} fine={vdd}" [fine_reset]="rst=0 fine={vdd}")
for corner in "${order[@]}"; do
    deck "op_$corner" "$corner" "" op.cir op.ctl
    for state in amplification reset fine_reset; do
        for cd in 10p 100p; do
            deck "loop_${state}_${corner}_$cd" "$corner" "cd=$cd ${states[$state]}" loop.cir loop.ctl "$build/csa_loop.spice"
        done
    done
    deck "reset_${corner}_10p" "$corner" "cd=10p" reset.cir reset.ctl
done
deck reset_tt_100p tt "cd=100p" reset.cir reset.ctl
deck reset_ss_hot_100p ss_hot "cd=100p" reset.cir reset.ctl

# one thread and one folder per run; any ngspice error stops the study
export build
xargs -P "${JOBS:-4}" -I {} bash -c '
    cd "$build/{}" && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1 || { echo "ngspice failed in {}" >&2; exit 255; }
    if grep -qiE "^error|simulation\(s\) aborted|timestep too small" run.log; then echo "ngspice error in {}" >&2; exit 255; fi
' < "$build/runs"

printf '%-11s %7s %7s %7s %7s %7s %7s %7s %7s %7s %8s %9s %8s\n' corner in fold hiz pc sink vcn vcp vbn vbp idd_uA headroom swing_mV
for corner in "${order[@]}"; do
    printf '%-11s' "$corner"
    for name in in_v fold_v hiz_v pc_v sink_v vcn_v vcp_v vbn_v vbp_v; do
        printf ' %7.3f' "$(value "$build/op_$corner" $name)"
    done
    printf ' %8.1f %9.3f %8.1f\n' "$(value "$build/op_$corner" idd_ua)" "$(value "$build/op_$corner" headroom_v)" "$(value "$build/op_$corner" swing_mv)"
done

echo
printf '%-14s %-11s %5s %8s %9s %7s\n' state corner cd loop_dB ugf_MHz pm_deg
for state in amplification reset fine_reset; do
    for corner in "${order[@]}"; do
        for cd in 10p 100p; do
            name="loop_${state}_${corner}_$cd"
            printf '%-14s %-11s %5s %8.1f %9.2f %7.1f\n' "$state" "$corner" "$cd" "$(value "$build/$name" loop_db)" \
                "$(awk -v f="$(value "$build/$name" ugf_hz)" 'BEGIN {print f / 1e6}')" "$(value "$build/$name" pm_deg)"
        done
    done
done

echo
printf '%-11s %5s %10s %10s %11s %12s %12s %11s\n' corner cd start_us coarse_mV release_mV fine_us out_step_mV out_3us_mV
for name in $(grep '^reset_' "$build/runs"); do
    rest=${name#reset_}
    corner=${rest%_*}
    cd=${rest##*_}
    settle=$(value "$build/$name" fine_settle_s)
    printf '%-11s %5s %10.2f %10.2f %11.3f %12s %12.2f %11.2f\n' "$corner" "$cd" \
        "$(awk -v s="$(value "$build/$name" start_s)" 'BEGIN {print (s - 1e-6) * 1e6}')" "$(value "$build/$name" coarse_mv)" \
        "$(value "$build/$name" release_mv)" "$(awk -v s="$settle" 'BEGIN {if (s == 0) print "unsettled"; else printf "%.2f", (s - 30e-6) * 1e6}')" \
        "$(value "$build/$name" out_step_mv)" "$(value "$build/$name" out_late_mv)"
done
