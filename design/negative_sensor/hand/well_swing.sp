P-well excursion under 0 to 3.3 V pad swings, with and without the pad-to-well capacitor
* The pad is driven by a voltage source with 1 ns edges at 25 MHz. cdnw stands
* for the P-well's capacitance to the deep N-well, which the schematic does not
* contain. Well PWC has the MIM capacitor from PAD proposed in doc/review-cases.md.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param w1=40 l1=1 wb1=1 lb1=0.5 wb2=20 lb2=0.5 w2=1.2 l2=1 sd=0.6
.param wmim=14
vdd VDDIO 0 3.3
vss VSS 0 0
vpad PAD 0 pulse(0 3.3 10n 1n 1n 19n 40n 20)

.subckt well PAD VDDIO VSS PW X
xm1 X VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 w={w1} l={l1} as={w1*sd} ad={w1*sd} ps={2*(w1+sd)} pd={2*(w1+sd)}
xmb1 PW PAD VSS PW sky130_fd_pr__nfet_g5v0d10v5 w={wb1} l={lb1} as={wb1*sd} ad={wb1*sd} ps={2*(wb1+sd)} pd={2*(wb1+sd)}
xmb2 PW VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 w={wb2} l={lb2} as={wb2*sd} ad={wb2*sd} ps={2*(wb2+sd)} pd={2*(wb2+sd)}
xm2 X X VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w2} l={l2} as={w2*sd} ad={w2*sd} ps={2*(w2+sd)} pd={2*(w2+sd)}
cdnw PW VDDIO 40f
.ends

xa PAD VDDIO VSS PW X well
xc PAD VDDIO VSS PWC XC well
xcapc PAD PWC sky130_fd_pr__cap_mim_m3_1 w={wmim} l={wmim}

.save v(pad) v(pw) v(pwc) v(x) v(xc)
.control
set num_threads=1
tran 10p 100n
meas tran pw_max max v(pw)
meas tran pw_min min v(pw)
meas tran pw_max_mim max v(pwc)
meas tran pw_min_mim min v(pwc)
meas tran x_min min v(x)
meas tran x_min_mim min v(xc)
echo "pw_max = $&pw_max"
echo "pw_min = $&pw_min"
echo "pw_max_mim = $&pw_max_mim"
echo "pw_min_mim = $&pw_min_mim"
echo "x_min = $&x_min"
echo "x_min_mim = $&x_min_mim"
.endc
.end
