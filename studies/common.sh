# Shared by the study scripts: fail, value, and the checks of ngspice and the kit's library.

fail() {
    echo "$(basename "$0"): $*" >&2
    exit 1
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
