#!/bin/bash
# Runs the hand standby deck and signoff's standby bench at tt, each with the
# reset that starts low (as now) and with the first-pass hand reset that starts
# high, over the window 1.0 to 1.1 us. Needs `make signoff` first, because the
# bench runs use signoff's extracted netlist and model header.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
bench=$root/build/signoff/negative_sensor/spec/standby/tt
out=$root/build/hand/standby_reset
first_pass_reset='pwl(0 3.3 10n 3.3 10.1n 0 50n 0 50.1n 3.3)'

for name in run.sp cells.spice; do
    [ -f "$bench/$name" ] || { echo "$bench/$name is missing, run make signoff first"; exit 1; }
done
rm -rf "$out"

# HAND DECK, OWN NETLIST
# name, process, temperature, edit
hand() {
    local dir=$out/$1
    mkdir -p "$dir"
    cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" "$dir/.spiceinit"
    sed -e "s#/opt/pdk#$PDK_ROOT#" -e "s/sky130\.lib\.spice tt$/sky130.lib.spice $2/" -e "s/^\.temp 27$/.temp $3/" \
        -e "$4" "$here/standby.sp" > "$dir/standby.sp"
    (cd "$dir" && ngspice -b standby.sp > log 2>&1)
    grep -E '^idd_pad0_na = ' "$dir/log" | sed "s/^/$1: /"
}

# SIGNOFF BENCH, EXTRACTED NETLIST
extracted() {
    local dir=$out/$1
    mkdir -p "$dir"
    cp "$bench/cells.spice" "$dir/"
    sed -e 's/from=1130.2n to=1230.2n/from=1.0u to=1.1u/' -e "$2" \
        -e 's/^run$/run\nmeas tran c_zero find v(xdut0.xcore_c) at=1n\nmeas tran x_zero find v(xdut0.xcore_x) at=1n\nmeas tran c_start find v(xdut0.xcore_c) at=1.0u\nmeas tran c_end find v(xdut0.xcore_c) at=1.1u\nmeas tran x_start find v(xdut0.xcore_x) at=1.0u\nmeas tran x_end find v(xdut0.xcore_x) at=1.1u/' \
        "$bench/run.sp" > "$dir/run.sp"
    (cd "$dir" && ngspice -b run.sp > log 2>&1)
    grep -m 1 -E '^idd_ua = ' "$dir/log" | sed "s/^/$1: /"
    grep -E '^(c|x)_(zero|start|end) ' "$dir/log" | awk -v run="$1" '{print run ": " $1 " = " $3}'
}

# Diode A as drawn in the top cell, and M1 as the ten 4 um fingers that the
# extracted netlist holds.
diode_a='s/^vpad PAD 0 0$/vpad PAD 0 0\nxda PAD VDDIO sky130_fd_pr__diode_pd2nw_05v5 area=2025 perim=180 rs_int=0/'
fingers=$(for i in 0 1 2 3 4 5 6 7 8 9; do
    printf '%s' "xm1f$i X VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 w=4 l={l1} as={4*sd} ad={4*sd} ps={2*(4+sd)} pd={2*(4+sd)}\\n"
done)

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
hand hand_low tt 27 ''
hand hand_high tt 27 "s/^vreset RESET_N 0 .*/vreset RESET_N 0 $first_pass_reset/"
hand hand_diode_a tt 27 "$diode_a"
hand hand_diode_a_fingers tt 27 "$diode_a;s/^xm1 .*/$fingers/"
hand hand_diode_a_ff_hot ff 125 "$diode_a"
extracted bench_low ''
extracted bench_high "s/^vreset0 reset0 0 .*/vreset0 reset0 0 $first_pass_reset/"
