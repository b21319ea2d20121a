#!/bin/bash
# Predicts the rise-time shift at each corner from three DC figures and the
# stored level of the 200 ps risetime run: the slope of X against pad current
# at 5 A, D1's subthreshold slope and M3's threshold at the stored level. The
# argument is a candidate of run.sh, or --built for the extracted cell of
# make signoff with the levels of make standin.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
candidate=${1:-stack_w16_nf4}
if [ "$candidate" = --built ]; then
    folder=$root/build/candidates/built
    runs=$root/build/standin/risetime
    python3 -c "import sys; sys.path.insert(0, '$here'); import netlists, pathlib; netlists.CANDIDATES['built'] = []; \
netlists.write('$root/build/signoff/negative_sensor/spec/standby/tt/cells.spice', pathlib.Path('$folder'), 'built')"
else
    folder=$root/build/candidates/$candidate
    runs=$folder
fi
[ -f "$folder/cells_rs.spice" ] || { echo "$folder/cells_rs.spice is missing, run run.sh first"; exit 1; }

one() {
    local corner=$1 process=$2 temp=$3
    local dir=$folder/shift_model_$corner
    local level
    local run=$runs/risetime_$corner
    [ "$candidate" = --built ] && run=$runs/$corner
    level=$(sed -n 's/^level_200p_v = //p' "$run/post.log")
    [ -n "$level" ] || { echo "$corner: no stored level in $run"; return 1; }
    mkdir -p "$dir"
    cp "$pdk/spinit" "$dir/.spiceinit"
    cat > "$dir/run.sp" <<EOF
shift model inputs at $corner
.lib $pdk/sky130.lib.spice $process
.temp $temp
.include $folder/cells_rs.spice
vddio VDDIO 0 3.3
vsense SENSE 0 1.0
vreset RESET_N 0 3.3
vtrim0 TRIM0 0 0
vtrim1 TRIM1 0 1.8
vtrim2 TRIM2 0 0
ipad PAD 0 5
rseries JB PAD 1u
xdut PAD VDDIO 0 SENSE RESET_N TRIM0 TRIM1 TRIM2 JB negative_sensor
* D1 alone, diode-connected, for its subthreshold slope
id1 xd 0 1n
xd1 xd xd VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
* M3 alone at the stored level
vgate g 0 {3.3 - $level}
xm3 ym g VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
vy ym 0 0.8
.control
set num_threads=1
op
let vth3 = abs(@m.xm3.msky130_fd_pr__pfet_g5v0d10v5[vth])
let vd_low = 3.3 - v(xd)
alter id1 dc = 10n
op
let vd_high = 3.3 - v(xd)
let n_vt = (vd_high - op1.vd_low) / ln(10)
dc ipad 4.75 5 0.25
let dxdi = (v(xdut.xcore_x)[1] - v(xdut.xcore_x)[0]) / 0.25
echo "vth3 = \$&op1.vth3"
echo "n_vt = \$&op2.n_vt"
echo "dxdi = \$&dxdi"
.endc
.end
EOF
    (cd "$dir" && ngspice -b run.sp > run.log 2>&1)
    local vth3 n_vt dxdi
    vth3=$(sed -n 's/^vth3 = //p' "$dir/run.log")
    n_vt=$(sed -n 's/^n_vt = //p' "$dir/run.log")
    dxdi=$(sed -n 's/^dxdi = //p' "$dir/run.log")
    [ -n "$vth3" ] && [ -n "$n_vt" ] && [ -n "$dxdi" ] || { echo "$corner: the model deck failed, see $dir/run.log"; return 1; }
    python3 - "$corner" "$level" "$vth3" "$n_vt" "$dxdi" <<'PY'
import math, sys
corner, level, vth3, n_vt, dxdi = sys.argv[1], *map(float, sys.argv[2:])
peak, fast_rise, slow_rise, width = 5.0, 0.2, 20.0, 30.0     # A, ns
overdrive = level - vth3

# The detector charges C while X lies within about one n*Vt of its minimum, so
# every edge adds the time that the pad current spends within that window.
def charge_time(rise):
    window = min(1.0, n_vt / (abs(dxdi) * peak))
    return (width - rise) + 2 * rise * window

deficit = n_vt * math.log(charge_time(fast_rise) / charge_time(slow_rise))
plateau_only = n_vt * math.log((width - fast_rise) / (width - slow_rise))
print(f"{corner}: level {level:.3f} V, vth3 {vth3:.3f} V, overdrive {overdrive:.3f} V, n*Vt {1e3 * n_vt:.1f} mV, "
      f"dX/dI {1e3 * dxdi:.1f} mV/A, predicted shift {200 * deficit / overdrive:.1f} %, "
      f"plateau only {200 * plateau_only / overdrive:.1f} %")
PY
}

corners="tt:tt:27 ss:ss:27 ff:ff:27 tt_cold:tt:-40 tt_hot:tt:125"
[ "$candidate" = --built ] || corners="$corners ss_cold:ss:-40"
for corner in $corners; do
    IFS=: read -r name process temp <<< "$corner"
    one "$name" "$process" "$temp"
done
