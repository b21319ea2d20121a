#!/bin/bash
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
out=$root/build/hand
jobs=${JOBS:-2}
mkdir -p "$out"

# RUN LIST
# deck, corner name, process, temperature
runs() {
    local five=("tt tt 27" "ss ss 27" "ff ff 27" "tt_cold tt -40" "tt_hot tt 125")
    for c in "${five[@]}" "ff_hot ff 125"; do
        echo "diode_b $c"
        echo "m1_m2 $c"
    done
    # The core transient at ff_hot did not finish in 10 CPU minutes, so droop
    # there is predicted from c_node instead.
    for c in "${five[@]}"; do
        echo "core_tran $c"
        echo "core_rise20 $c"
    done
    echo "core_mb2w4 tt tt 27"
    echo "core_mb2w4_rise20 tt tt 27"
    for c in "ss ss 27" "tt_cold tt -40"; do
        echo "core_mb2w64 $c"
        echo "core_mb2w64_rise20 $c"
    done
    echo "c_node tt tt 27"
    echo "c_node ff_hot ff 125"
    echo "standby tt tt 27"
    echo "standby ff_hot ff 125"
    echo "d1_hold tt tt 27"
    echo "d1_hold tt_hot tt 125"
    echo "m3_vov tt tt 27"
    echo "pw_cap tt tt 27"
    echo "pw_cap ss_cold ss -40"
    echo "well_lag tt tt 27"
    echo "well_lag ss_cold ss -40"
    echo "well_lag_mim20 tt tt 27"
    echo "well_lag_mim20 ss_cold ss -40"
    for w in 4 64 256; do echo "well_lag_mb2w$w ss_cold ss -40"; done
    echo "well_swing tt tt 27"
    echo "well_swing_mim20 tt tt 27"
    echo "well_swing_mim20_mb1w20 tt tt 27"
    for c in "${five[@]}"; do echo "trim_ladder $c"; done
    echo "trim_ladder_ws2p4 tt tt 27"
    echo "trim_ladder_ws4p8 tt tt 27"
}

one() {
    local deck=$1 corner=$2 process=$3 temp=$4
    local src=$deck
    local edits=()
    case $deck in
        core_rise20) src=core_tran; edits=(-e "s/^\.param ipk=5 trise=0\.2n/.param ipk=5 trise=20n/") ;;
        core_mb2w*_rise20) src=core_tran; local width=${deck#core_mb2w}; width=${width%_rise20}
            edits=(-e "s/wb2=20 /wb2=$width /" -e "s/^\.param ipk=5 trise=0\.2n/.param ipk=5 trise=20n/") ;;
        core_mb2w*) src=core_tran; edits=(-e "s/wb2=20 /wb2=${deck#core_mb2w} /") ;;
        well_lag_mim20) src=well_lag; edits=(-e "s/wmim=14/wmim=20/") ;;
        well_lag_mb2w*) src=well_lag; edits=(-e "s/wb2=20 /wb2=${deck#well_lag_mb2w} /") ;;
        well_swing_mim20) src=well_swing; edits=(-e "s/wmim=14/wmim=20/") ;;
        well_swing_mim20_mb1w20) src=well_swing; edits=(-e "s/wmim=14/wmim=20/" -e "s/wb1=1 /wb1=20 /") ;;
        trim_ladder_ws2p4) src=trim_ladder; edits=(-e "s/ws=9 ls=0.26/ws=2.4 ls=0.15/") ;;
        trim_ladder_ws4p8) src=trim_ladder; edits=(-e "s/ws=9 ls=0.26/ws=4.8 ls=0.15/") ;;
    esac
    local dir=$out/${deck}_$corner
    mkdir -p "$dir"
    cp /opt/pdk/sky130A/libs.tech/combined/spinit "$dir/.spiceinit"
    sed -e "s/sky130\.lib\.spice tt$/sky130.lib.spice $process/" -e "s/^\.temp 27$/.temp $temp/" \
        "${edits[@]}" "$here/$src.sp" > "$dir/$src.sp"
    (cd "$dir" && ngspice -b "$src.sp" > log 2>&1)
    grep -E '^[a-z_0-9]+ = ' "$dir/log" | sed "s/^/$deck $corner: /"
}
export -f one
export here out

runs | xargs -P "$jobs" -L 1 bash -c 'one "$@"' _ | tee "$out/summary.txt"
