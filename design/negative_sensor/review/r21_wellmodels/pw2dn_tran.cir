* transient current of the pw2dn model with a step of its bias
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 27
XDPW A1 B1 sky130_fd_pr__model__parasitic__diode_pw2dn area=300 perim=74
V1 A1 0 PWL(0 0 1n 0 1.2n -0.6 100n -0.6)
VB B1 0 3.3
.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 vntol=1e-7
tran 0.05n 60n 0 0.02n
let ipw = -i(V1)
wrdata pw2dn_tran.txt ipw
.endc
.end
