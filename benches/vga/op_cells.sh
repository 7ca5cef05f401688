#!/usr/bin/env bash
# VGA cell operating points

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
build=build/vga
benches=benches/vga

fail() {
    echo "op_cells: $*" >&2
    exit 1
}

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || fail "no xschemrc under \$PDK_ROOT"
spinit=$PDK_ROOT/sky130A/libs.tech/ngspice/spinit
[ -f "$spinit" ] || fail "no ngspice/spinit under \$PDK_ROOT"
mkdir -p "$build"

# Copy the kit's ngspice init beside the decks
cp "$spinit" "$build/.spiceinit"

# Create the xschem user folder
mkdir -p "$HOME/.xschem"

# corner temperatures
corners=(tt ss ff)
declare -A temperature=([tt]=27 [ss]=85 [ff]=-40)

# figures each deck must print
devices=(m1 m5 m7 m9 m10)
parameters=(gm gds vdsat vth vds vgs id)
cell_figures=()
for device in "${devices[@]}"; do
    for parameter in "${parameters[@]}"; do
        cell_figures+=("${device}_${parameter}")
    done
done
cell_figures+=(tail_node t1_node tail_current tail_current_s2
    m1_margin m5_margin m7_margin r_t m1_vds_low m1_vdsat_low m1_margin_low)
mult_figures=(repeated_gm wide_gm single_gm repeated_gds wide_gds single_gds
    repeated_id wide_id single_id gm_ratio id_difference_pct)

# Netlist a schematic through the Makefile and check its subcircuit line
netlist() {
    local cell=$1 ports=$2
    local out=$build/$cell.xschem.spice
    echo "netlisting $cell"
    make -s "$out" || fail "xschem failed on $cell"
    if grep -q "IS MISSING" "$out"; then
        fail "$out has missing symbols"
    fi
    grep -qx "\.subckt $cell $ports" "$out" \
        || fail "$out does not start .subckt $cell $ports"
}

# Write a corner copy of a deck and run it
run_deck() {
    local name=$1 corner=$2
    local temp=${temperature[$corner]}
    local deck=$build/$name.$corner.sp log=$build/$name.$corner.log
    echo "running $name at $corner ($temp C)"

    # The copy sits in build/vga, which is as deep as benches/vga, so the
    # deck's relative includes still reach build/vga.
    sed -e "s/^\(\.lib .*sky130\.lib\.spice\) tt$/\1 $corner/" \
        -e "s/^\.temp 27$/.temp $temp/" "$benches/$name.sp" >"$deck"
    grep -q "^\.lib .*sky130\.lib\.spice $corner$" "$deck" \
        || fail "$name.sp has no .lib line for the corner"
    grep -qx "\.temp $temp" "$deck" || fail "$name.sp has no .temp 27 line"

    # Run inside build/vga, because the BSIM4 code of ngspice writes the
    # model parameter warnings to bsim4v5.out in the working folder, and
    # ngspice reads the .spiceinit of the working folder first.
    (cd "$build" && ngspice -b "$name.$corner.sp") >"$log" 2>&1 \
        || fail "ngspice failed on $deck (see $log)"
    grep -q "Compatibility modes selected: hs a" "$log" || fail "ngspice did not read the kit's init (see $log)"
    if grep -qiE "error|singular|timestep too small|no convergence" "$log"; then
        fail "ngspice reported a problem in $log"
    fi
}

# Read one figure from a run log
figure() {
    local log=$1 name=$2 value
    value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' "$log")
    [[ $value =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] || return 1
    echo "$value"
}

# Collect figures into name:corner keys, stop on a missing one
declare -A figures
collect() {
    local name=$1 corner=$2
    shift 2
    local log=$build/$name.$corner.log missing=() f v
    for f in "$@"; do
        if v=$(figure "$log" "$f"); then
            figures[$f:$corner]=$v
        else
            missing+=("$f")
        fi
    done
    [ ${#missing[@]} -eq 0 ] || fail "$log lacks ${missing[*]}"
}

# Print one table row scaled to its unit
row() {
    local label=$1 unit=$2 scale=$3 format=$4 f=$5
    shift 5
    local line corner
    line=$(printf "%-26s %-5s" "$label" "$unit")
    for corner in "$@"; do
        line+=$(awk -v x="${figures[$f:$corner]}" -v s="$scale" -v fmt="$format" \
            'BEGIN { printf " %10s", sprintf(fmt, x * s) }')
    done
    echo "$line"
}

# netlist both cells
netlist vga_pair "inp inn outp outn s1 s2 vss"
netlist vga_tail "s1 s2 vcas ibias vss"

# run the corners
for corner in "${corners[@]}"; do
    run_deck op_cells "$corner"
    collect op_cells "$corner" "${cell_figures[@]}"
done
run_deck op_mult tt
collect op_mult tt "${mult_figures[@]}"

# operating point table
echo
printf "%-26s %-5s" "figure" "unit"
printf " %10s" "${corners[@]}"
echo
for device in "${devices[@]}"; do
    name=${device^^}
    row "$name g_m" mS 1e3 "%.3f" "${device}_gm" "${corners[@]}"
    row "$name g_ds" uS 1e6 "%.2f" "${device}_gds" "${corners[@]}"
    row "$name V_dsat" V 1 "%.3f" "${device}_vdsat" "${corners[@]}"
    row "$name V_th" V 1 "%.3f" "${device}_vth" "${corners[@]}"
    row "$name V_ds" V 1 "%.3f" "${device}_vds" "${corners[@]}"
    row "$name V_gs" V 1 "%.3f" "${device}_vgs" "${corners[@]}"
    row "$name I_d" mA 1e3 "%.4f" "${device}_id" "${corners[@]}"
done
row "tail node v(s1)" V 1 "%.3f" tail_node "${corners[@]}"
row "node v(t1)" V 1 "%.3f" t1_node "${corners[@]}"
row "tail current s1" mA 1e3 "%.4f" tail_current "${corners[@]}"
row "tail current s2" mA 1e3 "%.4f" tail_current_s2 "${corners[@]}"
row "r_t at s1" kOhm 1e-3 "%.1f" r_t "${corners[@]}"
row "M1 V_ds - V_dsat, 0.8 V" V 1 "%.3f" m1_margin "${corners[@]}"
row "M5 V_ds - V_dsat" V 1 "%.3f" m5_margin "${corners[@]}"
row "M7 V_ds - V_dsat" V 1 "%.3f" m7_margin "${corners[@]}"
row "M1 V_ds, 0.66 V" V 1 "%.3f" m1_vds_low "${corners[@]}"
row "M1 V_dsat, 0.66 V" V 1 "%.3f" m1_vdsat_low "${corners[@]}"
row "M1 V_ds - V_dsat, 0.66 V" V 1 "%.3f" m1_margin_low "${corners[@]}"

# repeated instances table
echo
printf "%-26s %-5s %10s\n" "figure at the M5 bias" "unit" "tt"
for kind in repeated wide single; do
    row "$kind g_m" mS 1e3 "%.4f" "${kind}_gm" tt
    row "$kind g_ds" uS 1e6 "%.2f" "${kind}_gds" tt
    row "$kind I_d" mA 1e3 "%.4f" "${kind}_id" tt
done
row "g_m repeated / single" "" 1 "%.3f" gm_ratio tt
row "I_d repeated - wide" % 1 "%.3f" id_difference_pct tt
