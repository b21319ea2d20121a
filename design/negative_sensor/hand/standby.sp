VDDIO standby current with the pad held at 0 V and at 3.3 V
* D1's body is at X, the change proposed in doc/review-cases.md.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param w1=40 l1=1 wb1=1 lb1=0.5 wb2=20 lb2=0.5 w2=1.2 l2=1 wd1=2 ld1=0.5
.param w6=7 l6=7 w7=0.42 l7=1 w3=2 l3=1 w4=4 l4=1 w5=6 l5=1 wl1=6 ws1=2 sd=0.6
vdd VDDIO 0 3.3
vss VSS 0 0
vsense SENSE 0 1.0
vtrim1 TRIM1 0 1.8
vreset RESET_N 0 pwl(0 0 49n 0 50n 3.3)
vpad PAD 0 0
xm1 X VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 w={w1} l={l1} as={w1*sd} ad={w1*sd} ps={2*(w1+sd)} pd={2*(w1+sd)}
xmb1 PW PAD VSS PW sky130_fd_pr__nfet_g5v0d10v5 w={wb1} l={lb1} as={wb1*sd} ad={wb1*sd} ps={2*(wb1+sd)} pd={2*(wb1+sd)}
xmb2 PW VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 w={wb2} l={lb2} as={wb2*sd} ad={wb2*sd} ps={2*(wb2+sd)} pd={2*(wb2+sd)}
xm2 X X VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w2} l={l2} as={w2*sd} ad={w2*sd} ps={2*(w2+sd)} pd={2*(w2+sd)}
xd1 X X C X sky130_fd_pr__pfet_g5v0d10v5 w={wd1} l={ld1} as={wd1*sd} ad={wd1*sd} ps={2*(wd1+sd)} pd={2*(wd1+sd)}
xm6 VDDIO C VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w6} l={l6}
xm7 C RESET_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w7} l={l7} as={w7*sd} ad={w7*sd} ps={2*(w7+sd)} pd={2*(w7+sd)}
xm3 Y C VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w3} l={l3} as={w3*sd} ad={w3*sd} ps={2*(w3+sd)} pd={2*(w3+sd)}
xm4 Y Y VSS VSS sky130_fd_pr__nfet_01v8 w={w4} l={l4}
xm5 SENSE Y VSS VSS sky130_fd_pr__nfet_01v8 w={w5} l={l5}
xml1 SENSE Y T1 VSS sky130_fd_pr__nfet_01v8 w={wl1} l={l5}
xms1 T1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w={ws1} l=0.15

.save i(vdd) i(vsense)
.control
set num_threads=1
tran 1n 1.2u
meas tran idd_pad0 avg i(vdd) from=1.0u to=1.1u
meas tran rail_pad0 avg i(vsense) from=1.0u to=1.1u
alter vpad dc=3.3
tran 1n 1.2u
meas tran idd_pad3v3 avg i(vdd) from=1.0u to=1.1u
meas tran rail_pad3v3 avg i(vsense) from=1.0u to=1.1u
let idd_pad0_na = -1e9 * tran1.idd_pad0
let idd_pad3v3_na = -1e9 * idd_pad3v3
let rail_pad0_na = -1e9 * tran1.rail_pad0
let rail_pad3v3_na = -1e9 * rail_pad3v3
echo "idd_pad0_na = $&idd_pad0_na"
echo "idd_pad3v3_na = $&idd_pad3v3_na"
echo "rail_pad0_na = $&rail_pad0_na"
echo "rail_pad3v3_na = $&rail_pad3v3_na"
.endc
.end
