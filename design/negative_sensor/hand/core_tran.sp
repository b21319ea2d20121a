negative sensor core, 5 A pulse, stored level, readout and droop
* D1's body is tied to X here, the change proposed in doc/review-cases.md.
* With the body at C as drawn in topology.py, D1's drain junction forward biases
* during the hold (see d1_hold.sp).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* FIRST-PASS SIZES (um)
.param w1=40 l1=1 wb1=1 lb1=0.5 wb2=20 lb2=0.5 w2=1.2 l2=1 wd1=2 ld1=0.5
.param w6=7 l6=7 w7=0.42 l7=1 w3=2 l3=1 w4=4 l4=1 w5=6 l5=1 wl1=6 ws1=2
* source and drain length of the g5v0d10v5 devices
.param sd=0.6

* STIMULUS
.param ipk=5 trise=0.2n width=30n tstart=100n
.param tend={tstart+width+trise}
vdd VDDIO 0 3.3
vss VSS 0 0
vsense SENSE 0 1.0
vtrim1 TRIM1 0 1.8
vreset RESET_N 0 pwl(0 3.3 10n 3.3 10.1n 0 50n 0 50.1n 3.3)
ipad PAD 0 pwl(0 0 {tstart} 0 {tstart+trise} {ipk} {tstart+width} {ipk} {tend} 0)

* ESD DIODE B
xdb VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=2025 perim=180

* CORE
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
* trim code 2, so ML0 and ML2 are off and left out
xml1 SENSE Y T1 VSS sky130_fd_pr__nfet_01v8 w={wl1} l={l5}
xms1 T1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w={ws1} l=0.15
* P-well to deep N-well, not in the schematic
cpw PW VDDIO 40f

* M3 AND MIRROR REPLICA
* Driven from vrep for the readout's slope against the stored level.
xm3r YR CR VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w3} l={l3} as={w3*sd} ad={w3*sd} ps={2*(w3+sd)} pd={2*(w3+sd)}
xm4r YR YR VSS VSS sky130_fd_pr__nfet_01v8 w={w4} l={l4}
xm5r SENSER YR VSS VSS sky130_fd_pr__nfet_01v8 w={w5} l={l5}
xml1r SENSER YR T1R VSS sky130_fd_pr__nfet_01v8 w={wl1} l={l5}
xms1r T1R TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w={ws1} l=0.15
vsenser SENSER 0 1.0
vrep CR 0 3.3

.csparam tstart={tstart} width={width} tend={tend}

.save v(x) v(c) v(pw) v(pad) v(y) i(vsense) i(vsenser) @m.xm3.msky130_fd_pr__pfet_g5v0d10v5[vth]
.control
set num_threads=1
tran 0.1n 2.2u

* FIGURES
let t_5a = tstart + width - 0.1n
let t_early = tend + 100n
let t_read = tend + 1u
let t_late = tstart + 2u
set t_5a = "$&t_5a"
set t_early = "$&t_early"
set t_read = "$&t_read"
set t_late = "$&t_late"
let lag = v(pw) - v(pad)
let vth3 = @m.xm3.msky130_fd_pr__pfet_g5v0d10v5[vth]
meas tran x_min min v(x)
meas tran x_5a find v(x) at=$t_5a
meas tran c_5a find v(c) at=$t_5a
meas tran c_early find v(c) at=$t_early
meas tran c_read find v(c) at=$t_read
meas tran c_late find v(c) at=$t_late
meas tran vth_m3 find vth3 at=$t_read
meas tran i_sense find i(vsense) at=$t_read
meas tran y_read find v(y) at=$t_read
meas tran well_lag_v max lag
let vsg_m2 = 3.3 - x_5a
let d1_drop = c_5a - x_5a
let stored = 3.3 - c_read
let vov_m3 = stored - abs(vth_m3)
let sense_ua = -1e6 * i_sense
let droop_pct = 100 * abs(c_late - c_early) / (3.3 - c_early)
echo "x_5a = $&x_5a"
echo "x_min = $&x_min"
echo "vsg_m2 = $&vsg_m2"
echo "d1_drop = $&d1_drop"
echo "stored = $&stored"
echo "vth_m3 = $&vth_m3"
echo "vov_m3 = $&vov_m3"
echo "sense_ua = $&sense_ua"
echo "y_read = $&y_read"
echo "well_lag_v = $&well_lag_v"
echo "droop_pct = $&droop_pct"
let shift40_sq_pct = 100 * 2 * 0.04 / vov_m3
let shift50_sq_pct = 100 * 2 * 0.05 / vov_m3
echo "shift40_sq_pct = $&shift40_sq_pct"
echo "shift50_sq_pct = $&shift50_sq_pct"

* READOUT SLOPE ON THE REPLICA
let vc_40 = c_read + 0.04
let vc_50 = c_read + 0.05
set vc_0 = "$&c_read"
set vc_40 = "$&vc_40"
set vc_50 = "$&vc_50"
dc vrep 0 3.3 0.005
let isr = -1e6 * i(vsenser)
meas dc sense_rep find isr at=$vc_0
meas dc sense_rep40 find isr at=$vc_40
meas dc sense_rep50 find isr at=$vc_50
let shift40_pct = 100 * (sense_rep - sense_rep40) / sense_rep
let shift50_pct = 100 * (sense_rep - sense_rep50) / sense_rep
echo "sense_rep_ua = $&sense_rep"
echo "shift40_pct = $&shift40_pct"
echo "shift50_pct = $&shift50_pct"
.endc
.end
