P-well lag behind the pad on a 5 A, 200 ps edge, with and without a pad-to-well capacitor
* cpw, cpwm and cpwc stand for the P-well's capacitance to the deep N-well,
* which the schematic does not contain. The junctions of M1, MB1 and MB2 to the
* well are in the MOS models. Well PWM has an nfet_g5v0d10v5 MOS capacitor from
* PAD (gate) to the well, with its own well area to the deep N-well as a kit
* diode. Well PWC has a MIM capacitor from PAD to the well instead.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param w1=40 l1=1 wb1=1 lb1=0.5 wb2=20 lb2=0.5 w2=1.2 l2=1 sd=0.6
.param wmos=14 wmim=14
.param ipk=5 trise=0.2n width=30n tstart=100n
.param tend={tstart+width+trise}
vdd VDDIO 0 3.3
vss VSS 0 0
ipad PAD 0 pwl(0 0 {tstart} 0 {tstart+trise} {ipk} {tstart+width} {ipk} {tend} 0)
xdb VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=2025 perim=180

.subckt well PAD VDDIO VSS PW X
xm1 X VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 w={w1} l={l1} as={w1*sd} ad={w1*sd} ps={2*(w1+sd)} pd={2*(w1+sd)}
xmb1 PW PAD VSS PW sky130_fd_pr__nfet_g5v0d10v5 w={wb1} l={lb1} as={wb1*sd} ad={wb1*sd} ps={2*(wb1+sd)} pd={2*(wb1+sd)}
xmb2 PW VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 w={wb2} l={lb2} as={wb2*sd} ad={wb2*sd} ps={2*(wb2+sd)} pd={2*(wb2+sd)}
xm2 X X VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w2} l={l2} as={w2*sd} ad={w2*sd} ps={2*(w2+sd)} pd={2*(w2+sd)}
cdnw PW VDDIO 40f
.ends

* AS DRAWN
xa PAD VDDIO VSS PW X well

* MOS CAPACITOR
xb PAD VDDIO VSS PWM XM well
xcapm PWM PAD PWM PWM sky130_fd_pr__nfet_g5v0d10v5 w={wmos} l={wmos}
xcapmdnw PWM VDDIO sky130_fd_pr__model__parasitic__diode_pw2dn area={(wmos+2)*(wmos+2)} perim={4*(wmos+2)}

* MIM CAPACITOR
xc PAD VDDIO VSS PWC XC well
xcapc PAD PWC sky130_fd_pr__cap_mim_m3_1 w={wmim} l={wmim}

.save v(pad) v(pw) v(pwm) v(pwc) v(x) v(xm) v(xc)
.control
set num_threads=1
tran 2p 140n 95n
let lag = v(pw) - v(pad)
let lag_mos = v(pwm) - v(pad)
let lag_mim = v(pwc) - v(pad)
meas tran well_lag_v max lag
meas tran well_lag_mos_v max lag_mos
meas tran well_lag_mim_v max lag_mim
meas tran lag_1ns find lag at=101.2n
meas tran lag_1ns_mos find lag_mos at=101.2n
meas tran lag_1ns_mim find lag_mim at=101.2n
meas tran x_min min v(x)
meas tran x_min_mos min v(xm)
meas tran x_min_mim min v(xc)
meas tran x_5a find v(x) at=129n
echo "well_lag_v = $&well_lag_v"
echo "well_lag_mos_v = $&well_lag_mos_v"
echo "well_lag_mim_v = $&well_lag_mim_v"
echo "lag_1ns = $&lag_1ns"
echo "lag_1ns_mos = $&lag_1ns_mos"
echo "lag_1ns_mim = $&lag_1ns_mim"
echo "x_min = $&x_min"
echo "x_min_mos = $&x_min_mos"
echo "x_min_mim = $&x_min_mim"
echo "x_5a = $&x_5a"
.endc
.end
