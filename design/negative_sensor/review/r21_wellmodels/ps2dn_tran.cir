* transient current of the ps2dn model with a step of its bias
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 27
XW 0 A1 sky130_fd_pr__model__parasitic__diode_ps2dn area=60 perim=31
XD2 0 A2 sky130_fd_pr__model__parasitic__diode_pw2dn area=300 perim=74
XD3 0 A3 sky130_fd_pr__diode_pw2nd_05v5 area=300 perim=74
V1 A1 0 PWL(0 3.0 1n 3.0 1.2n 1.0 100n 1.0)
V2 A2 0 PWL(0 3.0 1n 3.0 1.2n 1.0 100n 1.0)
V3 A3 0 PWL(0 3.0 1n 3.0 1.2n 1.0 100n 1.0)
.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 vntol=1e-7
tran 0.05n 60n 0 0.02n
wrdata ps2dn_tran.txt i(V1) i(V2) i(V3)
op
print i(V1) i(V2) i(V3)
.endc
.end
