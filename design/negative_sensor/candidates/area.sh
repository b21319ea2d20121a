#!/bin/bash
# Footprints of the devices that the candidates add or remove, each drawn by the
# kit's generator with its guard ring, as layout/devices.tcl draws them.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
out=$root/build/candidates/area
mkdir -p "$out"
cat > "$out/sizes.tcl" <<TCL
set devices {
    M2_first_pass {model pfet_g5v0d10v5 w 1.2 l 1 nf 1}
    M1_finger {model nfet_g5v0d10v5 w 4 l 1 nf 1}
    M3_first_pass {model pfet_g5v0d10v5 w 2 l 1 nf 1}
    M2_segment {model pfet_g5v0d10v5 w 0.42 l 1 nf 1}
    M2_switch {model pfet_g5v0d10v5 w 0.42 l 0.5 nf 1}
    M3_w8 {model pfet_g5v0d10v5 w 8 l 1 nf 2}
    M2_stack_w4 {model pfet_g5v0d10v5 w 4 l 0.5 nf 1}
    M2_stack_w6 {model pfet_g5v0d10v5 w 6 l 0.5 nf 2}
    M2_stack_w8 {model pfet_g5v0d10v5 w 8 l 0.5 nf 2}
    M2_stack_w10 {model pfet_g5v0d10v5 w 10 l 0.5 nf 2}
    M2_stack_w12 {model pfet_g5v0d10v5 w 12 l 0.5 nf 3}
    M2_stack_w16 {model pfet_g5v0d10v5 w 16 l 0.5 nf 4}
    M2_stack_w20 {model pfet_g5v0d10v5 w 20 l 0.5 nf 5}
    M2_stack_w24 {model pfet_g5v0d10v5 w 24 l 0.5 nf 6}
}
set pad_facing {M1_finger}
TCL
# The degeneration resistor, 20 squares of xhigh_po 0.35 um wide, follows the MOS devices
{
    echo "set output $out"
    sed -e 1d -e '/^quit/d' -e "s#source \$output/sizes.tcl#source $out/sizes.tcl#" "$root/layout/devices.tcl"
    echo "load R3_xhigh -silent"
    echo "box values 0 0 0 0"
    echo "sky130::sky130_fd_pr__res_xhigh_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] {w 0.35 l 7 guard 1}]"
    echo "select top cell"
    echo "gds write $out/R3_xhigh.gds"
    echo "quit -noprompt"
} > "$out/draw.tcl"
(cd "$root" && magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$out/draw.tcl" > "$out/magic.log" 2>&1)
"$PYTHON_EXE" - "$out" <<'PY'
import sys, pathlib, klayout.db as db
for gds in sorted(pathlib.Path(sys.argv[1]).glob("*.gds")):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    print(f"{gds.stem} = {box.width() * box.height():.1f} um2 ({box.width():.2f} x {box.height():.2f})")
PY
