M1 current and node X against pad current, DC
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param w1=40 l1=1 wb1=1 lb1=0.5 wb2=20 lb2=0.5 w2=1.2 l2=1
vdd VDDIO 0 3.3
vss VSS 0 0
ipad PAD 0 0
xdb VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=2025 perim=180
xm1 X VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 w={w1} l={l1}
xmb1 PW PAD VSS PW sky130_fd_pr__nfet_g5v0d10v5 w={wb1} l={lb1}
xmb2 PW VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 w={wb2} l={lb2}
xm2 X X VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w2} l={l2}

.control
set num_threads=1
dc ipad 0.5 5.1 0.05
let i1 = -1e6 * i(vdd)
meas dc i1_1a find i1 at=1
meas dc i1_3a find i1 at=3
meas dc i1_5a find i1 at=5
meas dc x_1a find v(x) at=1
meas dc x_5a find v(x) at=5
let ratio_5a_1a = i1_5a / i1_1a
let power = ln(ratio_5a_1a) / ln(5)
let mid_error_pct = 100 * (i1_3a - (i1_1a + i1_5a) / 2) / (i1_5a - i1_1a)
let vsg_m2_5a = 3.3 - x_5a
echo "i1_1a_ua = $&i1_1a"
echo "i1_3a_ua = $&i1_3a"
echo "i1_5a_ua = $&i1_5a"
echo "ratio_5a_1a = $&ratio_5a_1a"
echo "power = $&power"
echo "mid_error_pct = $&mid_error_pct"
echo "x_1a = $&x_1a"
echo "x_5a = $&x_5a"
echo "vsg_m2_5a = $&vsg_m2_5a"
.endc
.end
