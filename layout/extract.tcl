# Magic reads the flattened top cell, which extracts in a fraction of the
# hierarchical time. Paths are relative to the project's root, so a fault's
# copy extracts its own build.
crashbackups stop
drc off
if {[catch {
    cd build/extracted
    gds read negative_sensor.gds
    load negative_sensor
    select top cell
    expand
    extract do local
    extract do aliases
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o negative_sensor.magic.spice negative_sensor
} problem]} {
    puts stderr "extract.tcl: $problem"
    exit 1
}
quit -noprompt
