* negative sensor with stacked load, flat, built from doc/stacked-load.md
* Diffusion areas are estimates (0.29 um contacted diffusion), wells are estimates.

* PAD DIODES
XDB VSS PB sky130_fd_pr__diode_pw2nd_05v5 area=2025 perim=180 rs_int=0
RSB PB PAD {rsb}
XDA PAD VDDIO sky130_fd_pr__diode_pd2nw_05v5 area=2025 perim=180 rs_int=0

* SENSE DEVICE AND WELL BIAS
XM1 X VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=10 ad=11.6 as=11.6 pd=80.6 ps=80.6
* well bias pair replaced by an ideal follower of min(PAD, VSS)
BPW PWI 0 V=min(V(PAD),0)
RPW PWI PW 10
XDPW PW VDDIO sky130_fd_pr__model__parasitic__diode_pw2dn area={apw} perim={ppw}

* STACKED LOAD
XM2A K K VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
XM2B X X K K sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
XWK VSS K sky130_fd_pr__model__parasitic__diode_ps2dn area={awk} perim={pwk}

* PEAK DIODE AND HOLD
XD1 X X C X sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0 pd=4.6 ps=0
XWX VSS X sky130_fd_pr__model__parasitic__diode_ps2dn area={awx} perim={pwx}
XM6 VDDIO C VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=7 l=7 nf=1 ad=2.03 as=2.03 pd=18.6 ps=18.6
XM7 C RESET_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
CXC X C {cxc}

* READOUT
XM3 Y C VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XM4 Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XM5 SENSE Y VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2
XML0 SENSE Y T0 VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1
XML1 SENSE Y T1 VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2
XML2 SENSE Y T2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4
XMS0 T0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMS1 T1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XMS2 T2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
