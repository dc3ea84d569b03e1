#!/usr/bin/env bash
# The pulse bench on the rc-extracted afe at tt, with signoff's own run on one core (codes 1, 0
# and 3), then its code-1 deck run once more by ngspice on one core under /usr/bin/time, with
# ngspice's own count of time points and its times. Writes build/studies/extraction-pulse/pulse.md.
# The views must be built (make views).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
build="$root/build/studies/extraction-pulse"
source "$root/studies/common.sh"
start_study "$build"

# the afe laid out, and the pulse bench that signoff's configuration does not list yet
config="$build/pulse.toml"
laid_out_config extraction_pulse "$config"
grep -q '^name = "pulse"' "$config" || printf '\n[[bench]]\nname = "pulse"\ndeck = "benches/pulse.sp"\n' >> "$config"

# the pulse deck prints no fwhm_untrimmed_ns yet (signoff/pending), so signoff sim exits 1; the
# figures of the three codes are the record, and a run without them fails
status=0
/usr/bin/time -f "time: cpu %U s, wall %e s" signoff sim "build/studies/extraction-pulse/pulse.toml" pulse \
    --corner tt --samples 0 -j 1 --out "$build/signoff" > "$build/sim.log" 2>&1 || status=$?
# a voided run prints its error on the same line, so a record needs a figure; code 1 is timed
# below, and a voided code 0 or 3 is written into the notes and fails the study at its end
grep -qE "^pulse tt: [a-z_0-9]+=" "$build/sim.log" || fail "no figures for pulse tt; see $build/sim.log"
voided=()
for code in " code=0" " code=3"; do
    grep -qE "^pulse tt$code: [a-z_0-9]+=" "$build/sim.log" || voided+=("pulse tt$code")
done
grep -q "Schematic of afe" "$build/sim.log" && fail "signoff ran the afe's schematic; see $build/sim.log"

folder="$build/signoff/spec/pulse/tt"
[[ -f "$folder/run.sp" ]] || fail "$folder/run.sp is missing"
# a copy of the code-1 deck that also prints ngspice's count of time points and its times
sed -e 's/^print gain_mv_fc fwhm_ns$/print gain_mv_fc fwhm_ns\nlet points = length(time)\nprint points\nrusage everything/' \
    "$folder/run.sp" > "$folder/timed.sp"
grep -q '^rusage everything$' "$folder/timed.sp" || fail "the deck's print line was not found in $folder/run.sp"
# signoff's own command line (run.log.cmd) and .spiceinit, with the timed copy in place of run.sp
init="$build/signoff/spice"
[[ -f "$init/.spiceinit" ]] || fail "signoff's .spiceinit is not in $init"
(cd "$folder" && SPICE_USERINIT_DIR="$init" OMP_NUM_THREADS=1 /usr/bin/time -f "time: cpu %U s, wall %e s" \
    stdbuf -oL ngspice -b timed.sp > timed.log 2>&1) || fail "the timed run failed; see $folder/timed.log"
# the timed run must read the figures that signoff's run read
signoff_gain=$(grep -E '^pulse tt: ' "$build/sim.log" | sed -E 's/.*gain_mv_fc=([^,]+).*/\1/')
timed_gain=$(grep -E '^gain_mv_fc += ' "$folder/timed.log" | awk '{print $3}')
[[ -n "$timed_gain" ]] || fail "the timed run printed no gain; see $folder/timed.log"
awk -v a="$signoff_gain" -v b="$timed_gain" 'BEGIN { exit !(a > 0 && (a - b) / a < 1e-4 && (b - a) / a < 1e-4) }' \
    || fail "the timed run read $timed_gain mV/fC against signoff's $signoff_gain"

# ngspice's rusage lines that the notes quote
usage="Netlist loading time|Subckt and Param expansion time|Netlist parsing time|Total iterations"
usage+="|Transient iterations =|Transient timepoints|Accepted timepoints|Rejected timepoints"
usage+="|Total analysis time|Transient analysis time|Matrix load time|Matrix factor time"
for line in "Total analysis time" "Transient analysis time" "Transient timepoints"; do
    grep -q "^$line" "$folder/timed.log" || fail "ngspice printed no '$line'; see $folder/timed.log"
done

{
    echo "# The pulse bench on the rc-extracted afe at tt"
    echo
    echo "signoff sim, one core, codes 1, 0 and 3 (exit status $status):"
    echo
    grep -E '^pulse tt' "$build/sim.log" | sed 's/^/    /'
    echo "    $(grep '^time:' "$build/sim.log")"
    echo
    echo "The code-1 deck once more by ngspice on one core:"
    echo
    grep -E '^(gain_mv_fc|fwhm_ns|points) += ' "$folder/timed.log" | sed 's/^/    /'
    grep -E "^(${usage})" "$folder/timed.log" | sed 's/^/    /'
    echo "    $(grep '^time:' "$folder/timed.log")"
} | tee "$build/pulse.md"
(( ${#voided[@]} == 0 )) || fail "no figures for ${voided[*]}; see $build/sim.log"
