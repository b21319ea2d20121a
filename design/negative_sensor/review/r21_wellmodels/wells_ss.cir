* reverse current of the well diode models, ss
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 27
XDPW A1 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=300 perim=74
XWK 0 A2 sky130_fd_pr__model__parasitic__diode_ps2dn area=60 perim=31
V1 A1 0 0
V2 A2 0 0
.control
set num_threads=1
dc V1 -5 0.6 0.1
let ipw = -i(V1)
wrdata pw2dn_ss.txt ipw
dc V2 -0.6 5 0.1
let ips = -i(V2)
wrdata ps2dn_ss.txt ips
.endc
.end
