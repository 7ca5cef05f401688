#!/usr/bin/env bash
# VGA loop cells at schematic level

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
build=build/vga
benches=benches/vga
seeds=${SEEDS:-10}

fail() {
    echo "loop_cells: $*" >&2
    exit 1
}

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
combined=$PDK_ROOT/sky130A/libs.tech/combined
spinit=$PDK_ROOT/sky130A/libs.tech/ngspice/spinit
[ -f "$spinit" ] || fail "no ngspice/spinit under \$PDK_ROOT"
mkdir -p "$build" "$HOME/.xschem"

# Copy the kit's ngspice init beside the decks
cp "$spinit" "$build/.spiceinit"

# corners of the specification and the two crossings
corners=(tt ss ff ss_cold ff_hot)
declare -A process=([tt]=tt [ss]=ss [ff]=ff [ss_cold]=ss [ff_hot]=ff)
declare -A temperature=([tt]=27 [ss]=85 [ff]=-40 [ss_cold]=-40 [ff_hot]=85)
declare -A supply=([tt]=1.2 [ss]=1.14 [ff]=1.26 [ss_cold]=1.14 [ff_hot]=1.14)
declare -A passives=([tt]=nom [ss]=high [ff]=low [ss_cold]=high [ff_hot]=low)

# netlist and sized netlist
echo "netlisting the cells"
make -s netlists size >/dev/null || fail "make netlists size failed"
for cell in vga_sources vga_cmfb vga_bias; do
    grep -q "IS MISSING" "$build/$cell.xschem.spice" && fail "$cell has missing symbols"
done
grep -qx "\.subckt vga_sources outp outn vcmfb vdd" "$build/vga_sources.xschem.spice" || fail "vga_sources ports"
grep -qx "\.subckt vga_cmfb outp outn inp inn vcmfb ibias vdd vss" "$build/vga_cmfb.xschem.spice" || fail "vga_cmfb ports"
grep -qx "\.subckt vga_bias ibias vcas vdd vss" "$build/vga_bias.xschem.spice" || fail "vga_bias ports"

# Write a corner copy of a deck: name corner code [seed]
write_deck() {
    local name=$1 corner=$2 code=$3 seed=${4:-}
    local tag=$corner.code$code${seed:+.seed$seed}
    local deck=$build/$name.$tag.sp
    local models=".lib $combined/sky130.lib.spice ${process[$corner]}"
    if [ "${passives[$corner]}" != nom ]; then
        models+="\n.include $combined/continuous/parameters_res_${passives[$corner]}.spice"
        models+="\n.include $combined/continuous/parameters_cap_${passives[$corner]}.spice"
    fi
    sed -e "s#^\.lib .*sky130\.lib\.spice tt\$#$models#" \
        -e "s/^\.temp 27\$/.temp ${temperature[$corner]}/" \
        -e "s/^\.param v_dd=1\.2\$/.param v_dd=${supply[$corner]}/" \
        -e "s/^\.param code=[0-9]/.param code=$code/" \
        "$benches/$name.sp" >"$deck"
    if [ -n "$seed" ]; then
        sed -i -e "s/^\.param mc_mm_switch=0\$/.param mc_mm_switch=1/" \
            -e "s/^set num_threads=1\$/set num_threads=1\nsetseed $seed\nreset/" "$deck"
        grep -q "^\.param mc_mm_switch=1" "$deck" || fail "$name.sp has no mismatch switch"
    fi
    grep -q "^\.temp ${temperature[$corner]}\$" "$deck" || fail "$name.sp has no .temp 27 line"
    grep -q "^\.param v_dd=${supply[$corner]}\$" "$deck" || fail "$name.sp has no .param v_dd=1.2 line"
    echo "$tag"
}

# Run one deck copy in build/vga and check its log
run_one() {
    local name=$1 tag=$2
    local log=$build/$name.$tag.log
    (cd "$build" && ngspice -b "$name.$tag.sp") >"$log" 2>&1 || { echo "ngspice failed on $name.$tag" >"$log.fail"; return; }
    grep -q "Compatibility modes selected: hs a" "$log" || echo "no kit init" >"$log.fail"
    if grep -qiE "timestep too small|no convergence|simulation\(s\) aborted" "$log"; then
        echo "ngspice reported a problem" >"$log.fail"
    fi
}

# Count the messages that ngspice survives: singular matrices while gmin stepping
# searches the operating point, and range errors of a model expression in a rejected time step
survived() {
    local kind=$1
    shift
    cat "$@" | grep -ciE "$kind" || true
}

# Queue runs, at most two at a time
pending=()
queue() {
    local name=$1 corner=$2 code=$3 seed=${4:-} tag
    tag=$(write_deck "$name" "$corner" "$code" "$seed")
    rm -f "$build/$name.$tag.log.fail"
    while [ "$(jobs -rp | wc -l)" -ge 2 ]; do sleep 0.2; done
    echo "running $name at $tag"
    run_one "$name" "$tag" &
    pending+=("$name.$tag")
}

# Read one figure from a run log
figure() {
    local log=$1 name=$2 value
    value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3; exit }' "$log")
    [[ $value =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] || return 1
    echo "$value"
}

# Check that a run sits at the working operating point
check_window() {
    local log=$1 vcm vdiff
    vcm=$(figure "$log" vcm_out) || fail "$log lacks vcm_out"
    vdiff=$(figure "$log" vdiff_out) || fail "$log lacks vdiff_out"
    awk -v c="$vcm" -v d="$vdiff" 'BEGIN { exit !(c > 0.5 && c < 0.85 && d < 0.2 && d > -0.2) }' \
        || fail "$log: operating point outside its window (vcm_out $vcm V, vdiff_out $vdiff V)"
}

# Print one table row scaled to its unit: label unit scale format name code columns...
row() {
    local label=$1 unit=$2 scale=$3 format=$4 name=$5 figure_name=$6 code=$7
    shift 7
    local line corner value
    line=$(printf "%-30s %-6s" "$label" "$unit")
    for corner in "$@"; do
        value=$(figure "$build/$name.$corner.code$code.log" "$figure_name") || fail "$name.$corner.code$code lacks $figure_name"
        line+=$(awk -v x="$value" -v s="$scale" -v fmt="$format" 'BEGIN { printf " %9s", sprintf(fmt, x * s) }')
    done
    echo "$line"
}

# run every bench
for corner in "${corners[@]}"; do
    for code in 0 7; do
        queue loop_op "$corner" "$code"
        queue loop_gain "$corner" "$code"
        queue loop_hd3 "$corner" "$code"
    done
    queue loop_startup "$corner" 0
done
for seed in $(seq 1 "$seeds"); do
    queue loop_hd3 ss 0 "$seed"
done
for corner in ss ff ff_hot ss_cold; do
    queue loop_vcm_sweep "$corner" 0
done
wait

# stop on a failed run
for run in "${pending[@]}"; do
    [ ! -f "$build/$run.log.fail" ] || fail "$run: $(cat "$build/$run.log.fail") (see $build/$run.log)"
done
for run in "${pending[@]}"; do
    case $run in loop_op.* | loop_gain.* | loop_hd3.*) check_window "$build/$run.log" ;; esac
done

# The operating point must be the state that the start-up transient reaches
for corner in "${corners[@]}"; do
    error=$(figure "$build/loop_startup.$corner.code0.log" final_error_mv) || fail "loop_startup.$corner lacks final_error_mv"
    awk -v e="$error" 'BEGIN { exit !(e < 5 && e > -5) }' \
        || fail "loop_startup.$corner.code0: the start-up ends $error mV away from the operating point"
done
logs=()
for run in "${pending[@]}"; do logs+=("$build/$run.log"); done
echo "runs: ${#pending[@]}, singular-matrix warnings in operating-point searches: $(survived "singular matrix" "${logs[@]}"), range errors of model expressions: $(survived "out of range" "${logs[@]}")"

# operating point table
echo
printf "%-30s %-6s" "figure at code 7" "unit"
printf " %9s" "${corners[@]}"
echo
row "output common mode" V 1 "%.3f" loop_op vcm_out 7 "${corners[@]}"
row "tail node v(s1)" V 1 "%.3f" loop_op tail_node 7 "${corners[@]}"
row "node v(t1)" V 1 "%.3f" loop_op t1_node 7 "${corners[@]}"
row "vcas" V 1 "%.3f" loop_op vcas_node 7 "${corners[@]}"
row "vcmfb" V 1 "%.3f" loop_op vcmfb_node 7 "${corners[@]}"
row "sense node" V 1 "%.3f" loop_op sense_node 7 "${corners[@]}"
row "reference vref" V 1 "%.3f" loop_op vref_node 7 "${corners[@]}"
row "copy source node rs" V 1 "%.3f" loop_op rs_node 7 "${corners[@]}"
row "tail current per side" mA 1e3 "%.4f" loop_op tail_current 7 "${corners[@]}"
row "supply current with bias" mA 1 "%.3f" loop_op idd_ma 7 "${corners[@]}"
row "supply current, code 0" mA 1 "%.3f" loop_op idd_ma 0 "${corners[@]}"
row "r_t at s1" kOhm 1e-3 "%.1f" loop_op r_t 7 "${corners[@]}"
for device in m1 m5 m7 m11 ma1 ma2 ma3 mc3 mb1 mb3; do
    row "${device^^} V_ds - V_dsat" mV 1e3 "%.1f" loop_op "${device}_margin" 7 "${corners[@]}"
done
row "M11 g_m" mS 1e3 "%.3f" loop_op m11_gm 7 "${corners[@]}"
row "M11 g_ds" uS 1e6 "%.2f" loop_op m11_gds 7 "${corners[@]}"
row "M11 I_d" mA 1e3 "%.4f" loop_op m11_id 7 "${corners[@]}"
row "M11 V_dsat" V 1 "%.3f" loop_op m11_vdsat 7 "${corners[@]}"
row "M11 V_sg" V 1 "%.3f" loop_op m11_vsg 7 "${corners[@]}"
row "M11 C_gg" fF 1e15 "%.1f" loop_op m11_cgg 7 "${corners[@]}"
row "M11 drain junction" fF 1e15 "%.1f" loop_op m11_cbd 7 "${corners[@]}"
row "MA2 g_m" uS 1e6 "%.1f" loop_op ma2_gm 7 "${corners[@]}"
row "MA4 g_m" uS 1e6 "%.1f" loop_op ma4_gm 7 "${corners[@]}"
row "gain at code 7" dB 1 "%.2f" loop_op gain_db 7 "${corners[@]}"
row "gain at code 0" dB 1 "%.2f" loop_op gain_db 0 "${corners[@]}"
row "bandwidth at code 7" MHz 1 "%.1f" loop_op bw_mhz 7 "${corners[@]}"

# loop table
echo
printf "%-30s %-6s" "loop" "unit"
printf " %9s" "${corners[@]}"
echo
for code in 7 0; do
    row "loop gain, code $code" dB 1 "%.1f" loop_gain loop_dc_db "$code" "${corners[@]}"
    row "unity-gain frequency, code $code" MHz 1 "%.1f" loop_gain unity_mhz "$code" "${corners[@]}"
    row "phase margin, code $code" deg 1 "%.1f" loop_gain phase_margin "$code" "${corners[@]}"
    row "gain margin, code $code" dB 1 "%.1f" loop_gain gain_margin_db "$code" "${corners[@]}"
done
row "start-up within 10 mV" us 1 "%.3f" loop_startup settled_us 0 "${corners[@]}"
row "start-up final error" mV 1 "%.3f" loop_startup final_error_mv 0 "${corners[@]}"
row "start-up differential" mV 1e3 "%.3f" loop_startup vdiff_end 0 "${corners[@]}"

# distortion table
echo
printf "%-30s %-6s" "distortion" "unit"
printf " %9s" "${corners[@]}"
echo
for code in 0 7; do
    row "output common mode, code $code" V 1 "%.3f" loop_hd3 vcm_out "$code" "${corners[@]}"
    row "fundamental, code $code" mVpp 1e3 "%.1f" loop_hd3 fundamental_vpp "$code" "${corners[@]}"
    row "HD3, code $code" dBc 1 "%.1f" loop_hd3 hd3_dbc "$code" "${corners[@]}"
done

# mismatch samples at ss, code 0
echo
printf "%-6s %10s %10s\n" "seed" "vcm_out" "hd3_dbc"
for seed in $(seq 1 "$seeds"); do
    log=$build/loop_hd3.ss.code0.seed$seed.log
    printf "%-6s %10.4f %10.2f\n" "$seed" "$(figure "$log" vcm_out)" "$(figure "$log" hd3_dbc)"
done | tee "$build/loop_mismatch.txt"
awk 'NR > 0 { n++; s += $2; q += $2 * $2; if (n == 1 || $3 > worst) worst = $3 }
     END { m = s / n; printf "mismatch at ss, code 0: %d samples, vcm_out mean %.4f V, sigma %.1f mV, worst HD3 %.2f dBc\n", n, m, 1e3 * sqrt(q / n - m * m), worst }' \
    "$build/loop_mismatch.txt"

# HD3 against the output common mode with an ideal loop
for corner in ss ff ff_hot ss_cold; do
    log=$build/loop_vcm_sweep.$corner.code0.log
    echo
    echo "ideal loop at $corner, code 0"
    printf "%10s %10s %10s\n" "vcm_out" "v(s1)" "hd3_dbc"
    paste <(awk '$1 == "vcm_out" { print $3 }' "$log") <(awk '$1 == "tail_node" { print $3 }' "$log") \
        <(awk '$1 == "hd3_dbc" { print $3 }' "$log") | awk '{ printf "%10.3f %10.3f %10.2f\n", $1, $2, $3 }'
    [ "$(awk '$1 == "hd3_dbc"' "$log" | wc -l)" -eq 10 ] || fail "$log lacks a point of the sweep"
done
