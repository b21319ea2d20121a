D1 body at C against body at X, stored level through the hold
* Two peak detectors share the pad and the P-well. D1 of the first has its body
* at C as in topology.py, D1 of the second has its body at X.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param w1=40 l1=1 wb1=1 lb1=0.5 wb2=20 lb2=0.5 w2=1.2 l2=1 wd1=2 ld1=0.5
.param w6=7 l6=7 w7=0.42 l7=1 w3=2 l3=1 sd=0.6
.param ipk=5 trise=0.2n width=30n tstart=100n
.param tend={tstart+width+trise}
vdd VDDIO 0 3.3
vss VSS 0 0
vreset RESET_N 0 pwl(0 3.3 10n 3.3 10.1n 0 50n 0 50.1n 3.3)
ipad PAD 0 pwl(0 0 {tstart} 0 {tstart+trise} {ipk} {tstart+width} {ipk} {tend} 0)
xdb VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=2025 perim=180
xmb1 PW PAD VSS PW sky130_fd_pr__nfet_g5v0d10v5 w={wb1} l={lb1} as={wb1*sd} ad={wb1*sd} ps={2*(wb1+sd)} pd={2*(wb1+sd)}
xmb2 PW VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 w={wb2} l={lb2} as={wb2*sd} ad={wb2*sd} ps={2*(wb2+sd)} pd={2*(wb2+sd)}
* P-well to deep N-well, not in the schematic
cpw PW VDDIO 40f

* BODY AT C
xm1c XC VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 w={w1} l={l1} as={w1*sd} ad={w1*sd} ps={2*(w1+sd)} pd={2*(w1+sd)}
xm2c XC XC VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w2} l={l2} as={w2*sd} ad={w2*sd} ps={2*(w2+sd)} pd={2*(w2+sd)}
xd1c XC XC CC CC sky130_fd_pr__pfet_g5v0d10v5 w={wd1} l={ld1} as={wd1*sd} ad={wd1*sd} ps={2*(wd1+sd)} pd={2*(wd1+sd)}
xm6c VDDIO CC VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w6} l={l6}
xm7c CC RESET_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w7} l={l7} as={w7*sd} ad={w7*sd} ps={2*(w7+sd)} pd={2*(w7+sd)}
xm3c YC CC VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w3} l={l3} as={w3*sd} ad={w3*sd} ps={2*(w3+sd)} pd={2*(w3+sd)}
vyc YC 0 0.9

* BODY AT X
xm1x XX VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 w={w1} l={l1} as={w1*sd} ad={w1*sd} ps={2*(w1+sd)} pd={2*(w1+sd)}
xm2x XX XX VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w2} l={l2} as={w2*sd} ad={w2*sd} ps={2*(w2+sd)} pd={2*(w2+sd)}
xd1x XX XX CX XX sky130_fd_pr__pfet_g5v0d10v5 w={wd1} l={ld1} as={wd1*sd} ad={wd1*sd} ps={2*(wd1+sd)} pd={2*(wd1+sd)}
xm6x VDDIO CX VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w6} l={l6}
xm7x CX RESET_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w7} l={l7} as={w7*sd} ad={w7*sd} ps={2*(w7+sd)} pd={2*(w7+sd)}
xm3x YX CX VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w3} l={l3} as={w3*sd} ad={w3*sd} ps={2*(w3+sd)} pd={2*(w3+sd)}
vyx YX 0 0.9

.csparam tend={tend}
.save v(xc) v(cc) v(xx) v(cx)
.control
set num_threads=1
tran 1n 1.2u
let t_end = tend + 1n
let t_read = tend + 1u
set t_end = "$&t_end"
set t_read = "$&t_read"
meas tran cc_end find v(cc) at=$t_end
meas tran cc_read find v(cc) at=$t_read
meas tran xc_read find v(xc) at=$t_read
meas tran cx_end find v(cx) at=$t_end
meas tran cx_read find v(cx) at=$t_read
meas tran xx_read find v(xx) at=$t_read
let stored_end_body_c = 3.3 - cc_end
let stored_read_body_c = 3.3 - cc_read
let loss_body_c = stored_end_body_c - stored_read_body_c
let x_minus_c_body_c = xc_read - cc_read
let stored_end_body_x = 3.3 - cx_end
let stored_read_body_x = 3.3 - cx_read
let loss_body_x = stored_end_body_x - stored_read_body_x
echo "stored_end_body_c = $&stored_end_body_c"
echo "stored_read_body_c = $&stored_read_body_c"
echo "loss_body_c = $&loss_body_c"
echo "x_minus_c_body_c = $&x_minus_c_body_c"
echo "stored_end_body_x = $&stored_end_body_x"
echo "stored_read_body_x = $&stored_read_body_x"
echo "loss_body_x = $&loss_body_x"
.endc
.end
