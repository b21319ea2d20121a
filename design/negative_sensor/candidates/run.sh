#!/bin/bash
# Runs the project's benches on each candidate named on the command line (all
# of netlists.py when none is named), one folder a run under
# build/candidates/CANDIDATE/. Each candidate is an edit of the extracted
# first-pass top cell of signoff's tt standby run, so make signoff comes first.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
extracted=$root/build/signoff/negative_sensor/spec/standby/tt/cells.spice
[ -f "$extracted" ] || { echo "$extracted is missing, run make signoff first"; exit 1; }
python3 "$here/netlists.py" "$extracted" "$root/build/candidates" "$@" || exit 1
[ $# -gt 0 ] || set -- $(python3 "$here/netlists.py" --list)
pdk=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
jobs=${JOBS:-$(nproc)}
five="tt:tt:27 ss:ss:27 ff:ff:27 tt_cold:tt:-40 tt_hot:tt:125"

# RUN LIST
# candidate, bench, corner, process, temperature
runs() {
    for candidate in "$@"; do
        for corner in $five; do
            IFS=: read -r name process temp <<< "$corner"
            echo "$candidate risetime $name $process $temp"
            for amps in 1 2 3 4; do echo "$candidate risetime_${amps}a $name $process $temp"; done
            echo "$candidate swing $name $process $temp"
        done
        echo "$candidate risetime ss_cold ss -40"
        echo "$candidate risetime ff_hot_3v0 ff 125"
        echo "$candidate droop ff_hot ff 125"
        echo "$candidate standby ff_hot ff 125"
        echo "$candidate rs_tolerance ff ff 27"
    done
}

one() {
    local candidate=$1 bench=$2 corner=$3 process=$4 temp=$5
    local dir=$root/build/candidates/$candidate/${bench}_$corner deck post=""
    mkdir -p "$dir"
    cp "$pdk/spinit" "$dir/.spiceinit"
    case $bench in
        risetime) deck=$root/benches/risetime.sp
            post="python3 -m allpin.risetime risetime_waves.txt --pulse-start 100e-9 --width 30e-9" ;;
        risetime_?a) deck=$root/benches/risetime.sp
            post="python3 -m allpin.risetime risetime_waves.txt --pulse-start 100e-9 --width 30e-9" ;;
        swing) deck=$root/benches/swing.sp
            post="python3 -m allpin.swing swing_waves.txt --swing-readout 1881e-9 --pulse-readout 1130.2e-9" ;;
        droop) deck=$root/benches/droop.sp
            post="python3 -m allpin.droop droop_levels.txt --pulse-start 100e-9 --pulse-end 130.2e-9" ;;
        standby) deck=$root/benches/standby.sp ;;
        rs_tolerance) deck=$here/rs_tolerance.sp ;;
    esac
    local cells=$root/build/candidates/$candidate/cells.spice
    [ "$bench" = rs_tolerance ] && cells=$root/build/candidates/$candidate/cells_rs.spice
    {
        sed -n 1p "$deck"
        echo ".lib $pdk/sky130.lib.spice $process"
        echo ".temp $temp"
        echo ".include $cells"
        sed -n '2,$p' "$deck"
    } | sed "s/xcore\./xcore_/g" > "$dir/run.sp"
    case $bench in
        risetime_?a) local amps=${bench#risetime_}
            sed -i "s/^\.param ipeak=5$/.param ipeak=${amps%a}/" "$dir/run.sp" ;;
    esac
    [ "$corner" = ff_hot_3v0 ] && sed -i 's/^\.param vdd=3\.3$/.param vdd=3.0/' "$dir/run.sp"
    (cd "$dir" && ngspice -b run.sp > run.log 2>&1)
    if grep -q -i -E "timestep too small|^error" "$dir/run.log"; then
        echo "$candidate $bench $corner: ngspice failed, see $dir/run.log"
        return
    fi
    if [ -n "$post" ]; then
        (cd "$root" && SIGNOFF_DIR=$dir $post) > "$dir/post.log" 2>&1
    else
        grep -E '^[a-z_0-9]+ = ' "$dir/run.log" > "$dir/post.log"
    fi
    sed "s/^/$candidate $bench $corner: /" "$dir/post.log"
}
export -f one
export here root pdk

for candidate in "$@"; do rm -rf "$root/build/candidates/$candidate/"*_*/; done
runs "$@" | xargs -P "$jobs" -L 1 bash -c 'one "$@"' _ | sort
