* swing: readout after 20 pad swings of 0 to 3.3 V, against the readout after a 0.5 A pulse

.param vdd=3.3
.param vtrim=1.8
.param vsense=1.0
.param ipeak=0.5
.param rise=200p
.param width=30n
.param rline=50

* PAD SWINGS
* 20 cycles at 25 MHz with 1 ns edges, the last falling edge ends at 881 ns.
vddio0 vddio0 0 {vdd}
vsense0 sense0 0 {vsense}
vreset0 reset0 0 pwl(0 0 49n 0 50n {vdd})
vtrim00 trim00 0 0
vtrim10 trim10 0 {vtrim}
vtrim20 trim20 0 0
vpad0 pad0 0 pulse(0 {vdd} 100n 1n 1n 19n 40n 20)
xdut0 pad0 vddio0 0 sense0 reset0 trim00 trim10 trim20 negative_sensor

* 0.5 A PULSE
vddio1 vddio1 0 {vdd}
vsense1 sense1 0 {vsense}
vreset1 reset1 0 pwl(0 0 49n 0 50n {vdd})
vtrim01 trim01 0 0
vtrim11 trim11 0 {vtrim}
vtrim21 trim21 0 0
ipad1 pad1 0 pulse(0 {ipeak} 100n {rise} {rise} {width - rise} 10u)
rline1 pad1 0 {rline}
xdut1 pad1 vddio1 0 sense1 reset1 trim01 trim11 trim21 negative_sensor

* NO EVENT
* The leakage floor, the readout of a reset cell on an idle line.
vddio2 vddio2 0 {vdd}
vsense2 sense2 0 {vsense}
vreset2 reset2 0 pwl(0 0 49n 0 50n {vdd})
vtrim02 trim02 0 0
vtrim12 trim12 0 {vtrim}
vtrim22 trim22 0 0
rline2 pad2 0 {rline}
xdut2 pad2 vddio2 0 sense2 reset2 trim02 trim12 trim22 negative_sensor

.tran 0.1n 1.9u

.control
set num_threads=1
run
let sense_swing = -i(vsense0)
let sense_pulse = -i(vsense1)
let sense_floor = -i(vsense2)
let level_pulse = v(vddio1) - v(xdut1.xcore.c)
set wr_singlescale
set wr_vecnames
wrdata swing_waves.txt sense_swing sense_pulse sense_floor level_pulse
.endc

.end
