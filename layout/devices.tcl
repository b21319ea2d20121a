# DEVICE_DIR names another folder, as for the pad diodes drawn from the sizing input alone.
set output build/devices
if {[info exists ::env(DEVICE_DIR)]} {
    set output $::env(DEVICE_DIR)
}

# Device list and pad-facing devices, written by allpin devices or python -m allpin.sizes
source $output/sizes.tcl

# DRAW
# The MOS generators switch snap to internal units and leave the units changed. The
# diode generators do not, and would write a doubled boundary box when drawn first.
units internal
snap internal
file mkdir $output
dict for {name device} $devices {
    set model [dict get $device model]
    set generator sky130::sky130_fd_pr__${model}
    set guard [expr {[lsearch -exact $pad_facing $name] < 0}]
    set w [dict get $device w]
    set l [dict get $device l]

    load $name -silent
    box values 0 0 0 0

    set values [dict create w $w l $l guard $guard]
    if {[string match "res_*" $model]} {
        # One segment with its own end contacts. place.py puts nf of them in series, and the
        # body is the substrate, tied to VSS by the taps around it.
        dict set values nx 1
        dict set values m 1
        dict set values guard 0
        dict set values vias 1
    } elseif {[string match "diode_*" $model]} {
        # One row of junction stripes, w by l each, and neighbours share the tap
        # stripe between them. The via options put mcon and met1 along every tap
        # stripe. Those across the ends would crowd the mcon at the corners.
        dict set values nx [dict get $device nf]
        dict set values ny 1
        dict set values doverlap 1
        dict set values area [expr {$w * $l}]
        dict set values peri [expr {2.0 * ($w + $l)}]
        dict set values viagl 100
        dict set values viagr 100
    } else {
        # the generator's w is the width of one finger
        set fingers [dict get $device nf]
        # The finger is drawn about its centre, so an odd number of 5 nm steps would
        # put both diffusion edges off the grid.
        set finger [expr {double($w) / $fingers}]
        if {abs($finger * 100 - round($finger * 100)) > 1e-6} {
            puts stderr "devices.tcl: $name: w/nf = $finger um is not a multiple of 0.01 um"
            exit 1
        }
        dict set values w $finger
        dict set values nf $fingers
        dict set values m 1
        dict set values botc 0
    }
    ${generator}_draw [dict merge [${generator}_defaults] $values]

    select top cell
    gds write $output/$name.gds
}

quit -noprompt
