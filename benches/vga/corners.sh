#!/usr/bin/env bash
# VGA deck at the corners

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
build=build/vga
benches=benches/vga

fail() {
    echo "corners: $*" >&2
    exit 1
}

[ $# -ge 1 ] || fail "usage: benches/vga/corners.sh DECK [tt ss ff ss_cold ff_hot ss_low ff_high ...]"
name=$(basename "$1" .sp)
shift
corners=("$@")
[ ${#corners[@]} -gt 0 ] || corners=(tt ss ff)
[ -f "$benches/$name.sp" ] || fail "no deck $benches/$name.sp"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
spinit=$PDK_ROOT/sky130A/libs.tech/ngspice/spinit
[ -f "$spinit" ] || fail "no ngspice/spinit under \$PDK_ROOT"
combined=$PDK_ROOT/sky130A/libs.tech/combined
mkdir -p "$build"

# Copy the kit's ngspice init beside the decks
cp "$spinit" "$build/.spiceinit"

# corners of the specification, then the crossings
declare -A process=([tt]=tt [ss]=ss [ff]=ff [ss_cold]=ss [ff_hot]=ff [ss_low]=ss [ff_high]=ff)
declare -A temperature=([tt]=27 [ss]=85 [ff]=-40 [ss_cold]=-40 [ff_hot]=85 [ss_low]=85 [ff_high]=-40)
declare -A supply=([tt]=1.2 [ss]=1.14 [ff]=1.26 [ss_cold]=1.14 [ff_hot]=1.14 [ss_low]=1.14 [ff_high]=1.26)
declare -A passive=([tt]="" [ss]=high [ff]=low [ss_cold]=high [ff_hot]=low [ss_low]=low [ff_high]=high)

# Write a corner copy of the deck and run it
run_deck() {
    local corner=$1
    [ -n "${process[$corner]:-}" ] || fail "unknown corner $corner"
    local models=${process[$corner]} temp=${temperature[$corner]} vdd=${supply[$corner]} res=${passive[$corner]}
    local deck=$build/$name.$corner.sp log=$build/$name.$corner.log
    echo "running $name at $corner ($models, $vdd V, $temp C${res:+, $res resistors and capacitors})"

    # The combined library pairs its passive corners with typical transistors
    # only, so the resistor and capacitor parameters of the corner are read
    # after the section and replace its nominal ones.
    local passives=""
    if [ -n "$res" ]; then
        passives=".include $combined/continuous/parameters_res_$res.spice\n.include $combined/continuous/parameters_cap_$res.spice"
    fi
    sed -e "s|^\(\.lib .*sky130\.lib\.spice\) tt$|\1 $models${passives:+\n$passives}|" \
        -e "s/^\.temp 27$/.temp $temp/" \
        -e "s/^\.param vdd=1\.2$/.param vdd=$vdd/" "$benches/$name.sp" >"$deck"
    grep -q "^\.lib .*sky130\.lib\.spice $models$" "$deck" || fail "$name.sp has no .lib line for the corner"
    grep -qx "\.temp $temp" "$deck" || fail "$name.sp has no .temp 27 line"
    grep -qx "\.param vdd=$vdd" "$deck" || fail "$name.sp has no .param vdd=1.2 line"

    # Run inside build/vga, where the kit's init and the netlists are
    (cd "$build" && ngspice -b "$name.$corner.sp") >"$log" 2>&1 || fail "ngspice failed on $deck (see $log)"
    grep -q "Compatibility modes selected: hs a" "$log" || fail "ngspice did not read the kit's init (see $log)"
    if grep -qiE "^ *error|singular matrix|timestep too small|no convergence" "$log"; then
        fail "ngspice reported a problem in $log"
    fi
    grep -E '^[a-z_0-9]+ = ' "$log" | sed "s/^/$corner /"
}

for corner in "${corners[@]}"; do
    run_deck "$corner"
done
