* pad diode A of the first pass at 0.5 V forward, kit rs_int against rs_int = 0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

vkit padkit 0 0.5
xkit padkit 0 sky130_fd_pr__diode_pd2nw_05v5 area=2025 perim=180

vzero padzero 0 0.5
xzero padzero 0 sky130_fd_pr__diode_pd2nw_05v5 area=2025 perim=180 rs_int=0

.control
set num_threads=1
op
let source_kit = -i(vkit)
let diode_kit = @d.xkit.dsky130_fd_pr__diode_pd2nw_05v5[id]
let source_zero = -i(vzero)
let diode_zero = @d.xzero.dsky130_fd_pr__diode_pd2nw_05v5[id]
print source_kit diode_kit source_zero diode_zero
.endc
.end
