#!/usr/bin/env bash
# Runs the shaper study under build/studies/shaper and prints its tables. JOBS=N sets the number
# of ngspice runs at a time (default 4).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
study="$root/studies/shaper"
build="$root/build/studies/shaper"
netlist="$root/views/sky130/shaper.spice"

source "$root/studies/common.sh"
[[ -f "$netlist" ]] || fail "$netlist is missing"

rm -rf "$build"
mkdir -p "$build"

# the cell with its loop broken: the gates of the inverting input become the port y, apart from vg
awk '
    /^\.subckt shaper / { inside = 1; sub(/^\.subckt shaper in out/, ".subckt shaper_loop in out y vg"); print; next }
    inside && /^\.ends/ { inside = 0; sub(/shaper$/, "shaper_loop"); print; next }
    inside && /^XMminus_[0-9]+ / { $3 = "y" }
    inside { print }
' "$netlist" > "$build/shaper_loop.spice"
[[ $(grep -c '^XMminus_[0-9]* fold_minus y ' "$build/shaper_loop.spice") -eq 16 ]] || fail "the loop break did not find the input's sixteen gates"

# the locked corners and the two crossings, with the kit's typical resistors and capacitors
declare -A corners=(
    [tt]="tt 27 1.8" [ss_hot]="ss 85 1.62" [ff_cold]="ff -40 1.98" [ss_cold]="ss -40 1.62" [ff_hot]="ff 85 1.62"
)
order=(tt ss_hot ff_cold ss_cold ff_hot)

# deck NAME CORNER PARAMETERS BODY CONTROL INSTANCE
deck() {
    local name=$1 corner=$2 parameters=$3 body=$4 control=$5 instance=$6
    read -r process temp vdd <<< "${corners[$corner]}"
    mkdir -p "$build/$name"
    {
        echo "* shaper study: $name"
        echo ".lib $library $process"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        echo ".include $netlist"
        echo ".include $build/shaper_loop.spice"
        # the run's parameters replace the body's defaults in its .param lines
        awk -v given="$parameters" '
            BEGIN { n = split(given, pairs, " "); for (i = 1; i <= n; i++) { split(pairs[i], kv, "="); value[kv[1]] = kv[2] } }
            /^\.param / { for (i = 2; i <= NF; i++) { split($i, kv, "="); if (kv[1] in value) $i = kv[1] "=" value[kv[1]] } }
            started || !/^\*/ { started = 1; print }
        ' "$study/$body"
        echo "$instance"
        cat "$study/$control"
    } > "$build/$name/deck.sp"
    echo "$name" >> "$build/runs"
}

plain="Xdut in out vref ibias rst tau0 tau1 trim0 trim1 trim2 vdd 0 shaper"
broken="Xdut in out y vg vref ibias rst tau0 tau1 trim0 trim1 trim2 vdd 0 shaper_loop
Vinj y vg dc 0 ac 1"

for corner in "${order[@]}"; do
    for setting in "0 0" "0 7" "1 3" "3 7"; do
        read -r code trim <<< "$setting"
        deck "loop_${corner}_code${code}_trim$trim" "$corner" "code=$code trim=$trim" bench.cir loop.ctl "$broken"
    done
    deck "pulse_$corner" "$corner" "" bench.cir pulse.ctl "$plain"
    deck "noise_$corner" "$corner" "" bench.cir noise.ctl "$plain"
    for step in 20m 40m 60m 80m 100m 125m 150m 190m; do
        deck "swing_${corner}_$step" "$corner" "vstep=$step" bench.cir pulse.ctl "$plain"
    done
    # 10 to 100 fC at 0.8 pF, rising in 20 ns as from the csa
    for charge in 1 2 3 4 5 6 7 8 9 10; do
        deck "inl_${corner}_$charge" "$corner" "vstep=$((charge * 125))e-4 rise=20n" bench.cir pulse.ctl "$plain"
    done
done
for code in 0 1 2 3; do
    deck "code${code}" tt "code=$code" bench.cir pulse.ctl "$plain"
done
for trim in 0 7; do
    deck "trim${trim}" tt "trim=$trim" bench.cir pulse.ctl "$plain"
done
deck ron_ss_cold ss_cold "" ron.cir ron.ctl ""

xargs -P "${JOBS:-4}" -I{} sh -c 'cd "$1/$2" && ngspice -b deck.sp > run.log 2>&1 || echo "$2" >> "$1/failed"' _ "$build" {} \
    < "$build/runs"
[[ -f "$build/failed" ]] && fail "ngspice failed in: $(tr '\n' ' ' < "$build/failed")"

echo "Loop gain of the shaper, crossover and phase margin, and the amplifier's unity-gain frequency"
printf "%-8s %-10s %10s %8s %10s %8s\n" corner setting loop_MHz pm_deg ugf_MHz idd_uA
for corner in "${order[@]}"; do
    for setting in "0 0" "0 7" "1 3" "3 7"; do
        read -r code trim <<< "$setting"
        run="$build/loop_${corner}_code${code}_trim$trim"
        printf "%-8s %-10s %10.2f %8.1f %10.2f %8.1f\n" "$corner" "code$code/trim$trim" \
            "$(awk -v x="$(value "$run" loop_hz)" 'BEGIN { print x / 1e6 }')" "$(value "$run" pm_deg)" \
            "$(awk -v x="$(value "$run" ugf_hz)" 'BEGIN { print x / 1e6 }')" "$(value "$run" idd_ua)"
    done
done

echo
echo "Pulse of a 25 mV step decaying with 2 us, code 1, trim 3"
printf "%-8s %8s %9s %10s\n" corner gain fwhm_ns baseline_V
for corner in "${order[@]}"; do
    run="$build/pulse_$corner"
    printf "%-8s %8.3f %9.1f %10.4f\n" "$corner" "$(value "$run" gain)" "$(value "$run" fwhm_ns)" "$(value "$run" base)"
done

echo
echo "Amplifier noise of the transistors, referred to its non-inverting input (nV/rtHz)"
printf "%-8s %8s %8s %8s %8s\n" corner 10k 100k 1M 10M
for corner in "${order[@]}"; do
    run="$build/noise_$corner"
    printf "%-8s %8.2f %8.2f %8.2f %8.2f\n" "$corner" "$(value "$run" en_10k)" "$(value "$run" en_100k)" \
        "$(value "$run" en_1m)" "$(value "$run" en_10m)"
done

echo
echo "Swing: steps of 20 to 190 mV; largest residual of the peak from a line through zero, of the peak at 190 mV"
for corner in "${order[@]}"; do
    peaks=""
    for step in 20m 40m 60m 80m 100m 125m 150m 190m; do
        peaks="$peaks ${step%m} $(value "$build/swing_${corner}_$step" gain)"
    done
    echo "$corner $peaks" | awk '{
        n = 0; sxy = 0; sxx = 0
        for (i = 2; i < NF; i += 2) { x = $i; y = $(i + 1) * $i; n++; xs[n] = x; ys[n] = y; sxy += x * y; sxx += x * x }
        slope = sxy / sxx; worst = 0
        for (i = 1; i <= n; i++) { r = ys[i] - slope * xs[i]; if (r < 0) r = -r; if (r > worst) worst = r }
        printf "%-8s peak at 190 mV %.3f V, worst residual %.3f %% of it\n", $1, slope * 190e-3, 100 * worst / (slope * 190) }'
done

echo
echo "INL of 10 to 100 fC: largest residual from the least-squares line, of the line at 100 fC"
for corner in "${order[@]}"; do
    for charge in 1 2 3 4 5 6 7 8 9 10; do
        echo "$charge $(value "$build/inl_${corner}_$charge" gain)"
    done | awk -v corner="$corner" '
        { x[NR] = $1 * 10; y[NR] = $2 * $1 * 12.5; n = NR }
        END {
            for (i = 1; i <= n; i++) { sx += x[i]; sy += y[i]; sxx += x[i] * x[i]; sxy += x[i] * y[i] }
            slope = (n * sxy - sx * sy) / (n * sxx - sx * sx); offset = (sy - slope * sx) / n; worst = 0
            for (i = 1; i <= n; i++) { r = y[i] - (offset + slope * x[i]); if (r < 0) r = -r; if (r > worst) worst = r }
            printf "%-8s %.3f %% of %.1f mV\n", corner, 100 * worst / (offset + slope * 100), offset + slope * 100 }'
done

echo
echo "Codes and trims at tt"
for run in code0 code1 code2 code3 trim0 trim7; do
    printf "%-6s gain %.3f fwhm %.1f ns\n" "$run" "$(value "$build/$run" gain)" "$(value "$build/$run" fwhm_ns)"
done

echo
echo "R_int switch (PMOS 6/0.15 um) at ss, 1.62 V and -40 C"
grep -E '^ron_at_' "$build/ron_ss_cold/run.log"

echo
"$root/.venv/bin/python" "$study/constants.py"

echo
"$root/.venv/bin/python" "$study/breakdown.py"
