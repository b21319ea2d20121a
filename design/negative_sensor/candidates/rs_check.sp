rs_check: largest series resistance of diode B from the small-signal estimate and from a DC sweep, stacked load at ff
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 27
vdd VDDIO 0 3.3
ipad PAD 0 5
xdb 0 J sky130_fd_pr__diode_pw2nd_05v5 area=2025 perim=180 rs_int=0
rs J PAD 1u
xm1 X 0 PAD PW sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=10
xmb1 PW PAD 0 PW sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xmb2 PW 0 PAD PW sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=5
xm2a K K VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 m=4
xm2b X X K K sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 m=4
.control
set num_threads=1
op
let gm1 = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm2 = @m.xm2b.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xm2b.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gm2a = @m.xm2a.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xm2a.msky130_fd_pr__pfet_g5v0d10v5[gds]
let x0 = v(x)
let i1 = -i(vdd)
* X falls by gm1 times the series drop times the stack's 1/gm2a + 1/gm2b
let rsmax = x0 / (gm1 * (1/gm2 + 1/gm2a) * 5)
echo "x_5a_v = $&x0"
echo "rs_estimate_ohm = $&rsmax"
dc rs 1u 0.2 1m
meas dc rs_sweep_ohm when v(x)=0
.endc
.end
