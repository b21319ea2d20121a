* dc reverse characteristic of the pw2dn model
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 27
XDPW A1 B1 sky130_fd_pr__model__parasitic__diode_pw2dn area=300 perim=74
V1 A1 0 0
VB B1 0 0
.control
set num_threads=1
dc VB 0 6 0.1
let ir = i(VB)
wrdata pw2dn_dc.txt ir
.endc
.end
