* D1 current against C - X, source area 0.58, 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
XD1 X X C X sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
VX X 0 1.0
VC C 0 1.0
.control
set num_threads=1
dc VC 1.0 2.2 0.01
let id = -i(VC)
wrdata d1_t27_as0.58.txt id
.endc
.end
