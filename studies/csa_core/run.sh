#!/usr/bin/env bash
# Runs the CSA core study under build/studies/csa_core and prints one line per case.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
study="$root/studies/csa_core"
build="$root/build/studies/csa_core"

source "$root/studies/common.sh"

# run the deck in a folder and stop on any ngspice error
run_deck() {
    local folder=$1
    (cd "$folder" && ngspice -b deck.sp > run.log 2>&1) || fail "ngspice failed; see $folder/run.log"
    if grep -qiE "^error|simulation\(s\) aborted|timestep too small" "$folder/run.log"; then
        fail "ngspice reported an error; see $folder/run.log"
    fi
}
netlist="$root/views/sky130/csa_input.spice"
[[ -f "$netlist" ]] || fail "$netlist is missing"

# reset options: the lines each adds to the bench. The high-R switch is 0.5/20 um because the
# kit refuses a 0.42/20 um nfet_01v8 at ss and 85 C (its bin gives a negative pclm).
declare -A options=(
    [amplification]=""
    [reset_low_r]="Xs1 x vdd in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15"
    [reset_high_r]="Xs1 x vdd in vss sky130_fd_pr__nfet_01v8 w=0.5 l=20"
    [reset_mid_r]="Xs1 x vdd in vss sky130_fd_pr__nfet_01v8 w=0.5 l=4"
    [reset_bypass]="Xs1 x vdd in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xs2 hiz vdd y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15"
)
# the follower's sink is switched off while the follower is bypassed
declare -A follower=([amplification]=10u [reset_low_r]=10u [reset_mid_r]=10u [reset_high_r]=10u [reset_bypass]=0)
# corners: process, temperature, supply
declare -A corners=([tt]="tt 27 1.8" [ss_hot]="ss 85 1.62")

mkdir -p "$build"
printf '%-14s %-7s %5s %8s %8s %8s %10s %7s\n' case corner cd in_v hiz_v loop_db ugf_mhz pm_deg
for name in amplification reset_low_r reset_mid_r reset_high_r reset_bypass; do
    for corner in tt ss_hot; do
        read -r process temp vdd <<< "${corners[$corner]}"
        for cd in 10p 100p; do
            folder="$build/${name}_${corner}_${cd}"
            mkdir -p "$folder"
            {
                echo "* csa core study: $name at $corner, cd $cd"
                echo ".lib $library $process"
                echo ".include $netlist"
                echo ".temp $temp"
                echo ".include $study/core.cir"
                echo ".param vdd=$vdd cd=$cd vcn=1.6 ifol=${follower[$name]}"
                sed '1,2d' "$study/bench.cir"
                echo "${options[$name]}"
                cat "$study/loop.ctl"
            } > "$folder/deck.sp"
            run_deck "$folder"
            in_v=$(value "$folder" in_v)
            hiz_v=$(value "$folder" hiz_v)
            loop_db=$(value "$folder" loop_db)
            ugf=$(value "$folder" ugf_hz)
            pm=$(value "$folder" pm_deg)
            printf '%-14s %-7s %5s %8.4f %8.4f %8.1f %10.2f %7.1f\n' "$name" "$corner" "$cd" \
                "$in_v" "$hiz_v" "$loop_db" "$(awk -v f="$ugf" 'BEGIN {print f / 1e6}')" "$pm"
        done
    done
done

# settling of in with each reset switch closed, at tt
echo
printf '%-14s %5s %10s\n' case cd settle_us
for name in reset_low_r reset_mid_r reset_high_r; do
    for cd in 10p 100p; do
        folder="$build/settle_${name}_${cd}"
        mkdir -p "$folder"
        {
            echo "* csa core study: settling with $name, cd $cd"
            echo ".lib $library tt"
            echo ".include $netlist"
            echo ".temp 27"
            echo ".include $study/core.cir"
            echo ".param vdd=1.8 cd=$cd vcn=1.6 ifol=10u"
            sed '1,2d' "$study/bench.cir"
            echo "${options[$name]}"
            cat "$study/settle.ctl"
        } > "$folder/deck.sp"
        run_deck "$folder"
        settle=$(value "$folder" settle_s)
        # a last crossing near the end of the 20 us run means that in never settled
        printf '%-14s %5s %10s\n' "$name" "$cd" "$(awk -v s="$settle" 'BEGIN {if (s > 19.5e-6) print "over 20"; else printf "%.2f", s * 1e6}')"
    done
done

# two-phase reset, against the amplification point of the first table; fine_us is the last time
# before the release that in crosses 0.9 mV of that point
echo
printf '%-7s %5s %14s %10s %16s %15s\n' corner cd coarse_err_mv fine_us before_open_mv after_open_mv
for corner in tt ss_hot; do
    read -r process temp vdd <<< "${corners[$corner]}"
    for cd in 10p 100p; do
        target=$(grep -E "^in_v += " "$build/amplification_${corner}_${cd}/run.log" | tail -n 1 | awk '{print $3}')
        [[ -n "$target" ]] || fail "no amplification point for $corner at $cd"
        folder="$build/twophase_${corner}_${cd}"
        mkdir -p "$folder"
        {
            echo "* csa core study: two-phase reset at $corner, cd $cd"
            echo ".lib $library $process"
            echo ".include $netlist"
            echo ".temp $temp"
            echo ".include $study/core.cir"
            echo ".param vdd=$vdd cd=$cd vcn=1.6 ifol=10u target=$target"
            sed '1,2d' "$study/bench.cir"
            sed '1,3d' "$study/twophase.cir"
            cat "$study/twophase.ctl"
        } > "$folder/deck.sp"
        run_deck "$folder"
        coarse=$(value "$folder" coarse_err)
        fine=$(value "$folder" fine_s)
        before=$(value "$folder" before_err)
        after=$(value "$folder" after_err)
        printf '%-7s %5s %14.2f %10s %16.3f %15.3f\n' "$corner" "$cd" \
            "$(awk -v e="$coarse" 'BEGIN {print e * 1e3}')" \
            "$(awk -v t="$fine" -v e="$before" 'BEGIN {if (e >= 0.9e-3) print "unsettled"; else printf "%.2f", (t - 101e-9) * 1e6}')" \
            "$(awk -v e="$before" 'BEGIN {print e * 1e3}')" "$(awk -v e="$after" 'BEGIN {print e * 1e3}')"
    done
done

# linearity of the csa_out step, 100 fC against ten times 10 fC, in amplification at 10 pF, over
# the PMOS cascode's gate; the bias network must keep that gate inside each corner's window
declare -A swing_corners=([tt]="tt 27 1.8" [ss_hot]="ss 85 1.62" [ss_cold]="ss -40 1.62" [ff_cold]="ff -40 1.98")
gates=(0.3 0.4 0.5 0.55 0.6 0.65 0.7 0.8 0.9)
echo
printf '%-8s' "vcp (V)"
printf ' %6s' "${gates[@]}"
printf '   linearity of the 100 fC step (%%)\n'
for corner in tt ss_hot ss_cold ff_cold; do
    read -r process temp vdd <<< "${swing_corners[$corner]}"
    printf '%-8s' "$corner"
    for vcp in "${gates[@]}"; do
        declare -A step=()
        for qin in 10f 100f; do
            folder="$build/swing_${corner}_${vcp}_${qin}"
            mkdir -p "$folder"
            {
                echo "* csa core study: $qin step at $corner, vcp $vcp"
                echo ".lib $library $process"
                echo ".include $netlist"
                echo ".temp $temp"
                echo ".include $study/core.cir"
                echo ".param vdd=$vdd cd=10p vcn=1.6 ifol=10u qin=$qin"
                sed '1,2d' "$study/bench.cir" | grep -v '^Cinj \|^Xreplica \|^Ireplica '
                echo "Vcp vcp 0 $vcp"
                sed '1d' "$study/swing.cir"
                cat "$study/swing.ctl"
            } > "$folder/deck.sp"
            run_deck "$folder"
            step[$qin]=$(value "$folder" step_v)
        done
        printf ' %6.1f' "$(awk -v a="${step[10f]}" -v b="${step[100f]}" 'BEGIN {print (b / (10 * a) - 1) * 100}')"
    done
    echo
done

# the same step with the gate from the bench's replica, a 2/1 um PMOS diode at 1.37 uA
echo
printf '%-8s %10s %12s\n' corner vcp_v linearity
for corner in tt ss_hot ss_cold ff_cold; do
    read -r process temp vdd <<< "${swing_corners[$corner]}"
    declare -A step=()
    for qin in 10f 100f; do
        folder="$build/swing_${corner}_replica_${qin}"
        mkdir -p "$folder"
        {
            echo "* csa core study: $qin step at $corner, gate from the replica"
            echo ".lib $library $process"
            echo ".include $netlist"
            echo ".temp $temp"
            echo ".include $study/core.cir"
            echo ".param vdd=$vdd cd=10p vcn=1.6 ifol=10u qin=$qin"
            sed '1,2d' "$study/bench.cir" | grep -v '^Cinj '
            sed '1d' "$study/swing.cir"
            sed 's/^op$/op\nlet vcp_v = v(vcp)\nprint vcp_v/' "$study/swing.ctl"
        } > "$folder/deck.sp"
        run_deck "$folder"
        step[$qin]=$(value "$folder" step_v)
        gate=$(value "$folder" vcp_v)
    done
    printf '%-8s %10.3f %11.2f%%\n' "$corner" "$gate" \
        "$(awk -v a="${step[10f]}" -v b="${step[100f]}" 'BEGIN {print (b / (10 * a) - 1) * 100}')"
done

# noise of the core with an ideal CR-RC, amplification at tt and 10 pF
folder="$build/noise_tt_10p"
mkdir -p "$folder"
{
    echo "* csa core study: noise at tt, cd 10p"
    echo ".lib $library tt"
    echo ".include $netlist"
    echo ".temp 27"
    echo ".include $study/core.cir"
    echo ".param vdd=1.8 cd=10p vcn=1.6 ifol=10u"
    sed '1,2d' "$study/bench.cir" | grep -v '^Cinj '
    sed '1,3d' "$study/noise.cir"
    cat "$study/noise.ctl"
} > "$folder/deck.sp"
run_deck "$folder"
peak=$(value "$folder" peak_v)
noise=$(value "$folder" onoise_total)
echo
awk -v p="$peak" -v n="$noise" 'BEGIN {printf "noise at tt, 10 pF: gain %.3f mV/fC, output noise %.1f uV, ENC %.0f e\n", p / 20e-15 * 1e-12, n * 1e6, n / (p / 20e-15 * 1.602176634e-19)}'
python="$root/.venv/bin/python"
[[ -x "$python" ]] || fail "$python is missing; run make venv"
"$python" "$study/model_enc.py" || fail "the sizing model did not run"
