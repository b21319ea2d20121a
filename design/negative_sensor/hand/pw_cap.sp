P-well capacitance at rest, to the pad and to everything else
* cdnw stands for the P-well's capacitance to the deep N-well, which the
* schematic does not contain. Copy A drives the pad, copy B drives the well.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param w1=40 l1=1 wb1=1 lb1=0.5 wb2=20 lb2=0.5 w2=1.2 l2=1 sd=0.6
vdd VDDIO 0 3.3
vss VSS 0 0

.subckt well PAD VDDIO VSS PW X
xm1 X VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 w={w1} l={l1} as={w1*sd} ad={w1*sd} ps={2*(w1+sd)} pd={2*(w1+sd)}
xmb1 PW PAD VSS PW sky130_fd_pr__nfet_g5v0d10v5 w={wb1} l={lb1} as={wb1*sd} ad={wb1*sd} ps={2*(wb1+sd)} pd={2*(wb1+sd)}
xmb2 PW VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 w={wb2} l={lb2} as={wb2*sd} ad={wb2*sd} ps={2*(wb2+sd)} pd={2*(wb2+sd)}
xm2 X X VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w2} l={l2} as={w2*sd} ad={w2*sd} ps={2*(w2+sd)} pd={2*(w2+sd)}
cdnw PW VDDIO 40f
.ends

xa PADA VDDIO VSS PWA XA well
vpada PADA 0 dc 0 ac 1
vpwa PWA 0 dc 0 ac 0
xb PADB VDDIO VSS PWB XB well
vpadb PADB 0 dc 0 ac 0
vpwb PWB 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_pad_ff = 1e15 * abs(imag(i(vpwa))) / (2 * pi * 1e6)
let c_total_ff = 1e15 * abs(imag(i(vpwb))) / (2 * pi * 1e6)
let c_other_ff = c_total_ff - c_pad_ff
let c_needed_ff = 2 * c_other_ff - c_pad_ff
echo "c_pad_ff = $&c_pad_ff"
echo "c_total_ff = $&c_total_ff"
echo "c_other_ff = $&c_other_ff"
echo "c_needed_ff = $&c_needed_ff"
.endc
.end
