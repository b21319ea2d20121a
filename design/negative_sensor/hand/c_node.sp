capacitance and leakage on the storage node C
* C is driven by vc with M6 split off onto vcm, so the two capacitances read apart.
* X sits at its rest level after the pulse, Y at M4's diode voltage.
* D1's body is at X, the change proposed in doc/review-cases.md.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param wd1=2 ld1=0.5 w6=7 l6=7 w7=0.42 l7=1 w3=2 l3=1 w4=4 l4=1 sd=0.6
.param stored=2.0
vdd VDDIO 0 3.3
vreset RESET_N 0 3.3
vx X 0 2.55
vc C 0 dc {3.3-stored} ac 1
vcm CM 0 dc {3.3-stored} ac 1
xd1 X X C X sky130_fd_pr__pfet_g5v0d10v5 w={wd1} l={ld1} as={wd1*sd} ad={wd1*sd} ps={2*(wd1+sd)} pd={2*(wd1+sd)}
xm7 C RESET_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w7} l={l7} as={w7*sd} ad={w7*sd} ps={2*(w7+sd)} pd={2*(w7+sd)}
xm3 Y C VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w3} l={l3} as={w3*sd} ad={w3*sd} ps={2*(w3+sd)} pd={2*(w3+sd)}
xm4 Y Y 0 0 sky130_fd_pr__nfet_01v8 w={w4} l={l4}
xm6 VDDIO CM VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w6} l={l6}

.control
set num_threads=1
op
let leak_pa = 1e12 * i(vc)
let leak_m7_pa = -1e12 * @m.xm7.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "leak_pa = $&leak_pa"
echo "leak_m7_pa = $&leak_m7_pa"
ac lin 1 1meg 1meg
let c_other_ff = 1e15 * abs(imag(i(vc))) / (2 * pi * 1e6)
let c_m6_ff = 1e15 * abs(imag(i(vcm))) / (2 * pi * 1e6)
let c_total_ff = c_other_ff + c_m6_ff
let ratio_m6_other = c_m6_ff / c_other_ff
echo "c_other_ff = $&c_other_ff"
echo "c_m6_ff = $&c_m6_ff"
echo "c_total_ff = $&c_total_ff"
echo "ratio_m6_other = $&ratio_m6_other"
.endc
.end
