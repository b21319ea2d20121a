* well models with the anode stepped below ground and the cathode at 3.3 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 27
XD1 A1 B sky130_fd_pr__model__parasitic__diode_pw2dn area=300 perim=74
XD2 A2 B sky130_fd_pr__model__parasitic__diode_ps2dn area=300 perim=74
XD3 A3 C3 sky130_fd_pr__model__parasitic__diode_pw2dn area=300 perim=74
VB B 0 3.3
V1 A1 0 PWL(0 0 1n 0 1.2n -0.6 100n -0.6)
V2 A2 0 PWL(0 0 1n 0 1.2n -0.6 100n -0.6)
V3 A3 0 PWL(0 0 1n 0 1.2n 2.7 100n 2.7)
VC3 C3 0 PWL(0 3.3 1n 3.3 1.2n 6.6 100n 6.6)
.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 vntol=1e-7
tran 0.05n 30n 0 0.02n
wrdata step_test.txt i(V1) i(V2) i(V3)
.endc
.end
