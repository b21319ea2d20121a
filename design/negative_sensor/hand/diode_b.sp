diode B forward drop against pad current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

vss VSS 0 0
xdb VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=2025 perim=180
ipad PAD 0 0

.control
set num_threads=1
dc ipad 0.1 5.1 0.05
let vb = -v(pad)
meas dc vb_0a5 find vb at=0.5
meas dc vb_1a find vb at=1
meas dc vb_5a find vb at=5
let vb_span = vb_5a - vb_1a
echo "vb_0a5 = $&vb_0a5"
echo "vb_1a = $&vb_1a"
echo "vb_5a = $&vb_5a"
echo "vb_span = $&vb_span"
.endc
.end
