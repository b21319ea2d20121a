* risetime: 5 A readout for 200 ps, 2 ns and 20 ns rise, and the P-well lag on the 200 ps edge

.param vdd=3.3
.param vtrim=1.8
.param vsense=1.0
.param ipeak=5
.param width=30n
.param rline=50

* Each pulse is 30 ns wide between its half-amplitude points, so the flat top
* is the width less one rise. The TLP line is in Norton form, as in the droop
* bench.

* 200 PS RISE
vddio0 vddio0 0 {vdd}
vsense0 sense0 0 {vsense}
vreset0 reset0 0 pwl(0 0 49n 0 50n {vdd})
vtrim00 trim00 0 0
vtrim10 trim10 0 {vtrim}
vtrim20 trim20 0 0
ipad0 pad0 0 pulse(0 {ipeak} 100n 200p 200p {width - 200p} 10u)
rline0 pad0 0 {rline}
xdut0 pad0 vddio0 0 sense0 reset0 trim00 trim10 trim20 negative_sensor

* 2 NS RISE
vddio1 vddio1 0 {vdd}
vsense1 sense1 0 {vsense}
vreset1 reset1 0 pwl(0 0 49n 0 50n {vdd})
vtrim01 trim01 0 0
vtrim11 trim11 0 {vtrim}
vtrim21 trim21 0 0
ipad1 pad1 0 pulse(0 {ipeak} 100n 2n 2n {width - 2n} 10u)
rline1 pad1 0 {rline}
xdut1 pad1 vddio1 0 sense1 reset1 trim01 trim11 trim21 negative_sensor

* 20 NS RISE
vddio2 vddio2 0 {vdd}
vsense2 sense2 0 {vsense}
vreset2 reset2 0 pwl(0 0 49n 0 50n {vdd})
vtrim02 trim02 0 0
vtrim12 trim12 0 {vtrim}
vtrim22 trim22 0 0
ipad2 pad2 0 pulse(0 {ipeak} 100n 20n 20n {width - 20n} 10u)
rline2 pad2 0 {rline}
xdut2 pad2 vddio2 0 sense2 reset2 trim02 trim12 trim22 negative_sensor

* The last readout is 1 us after the 20 ns pulse's falling edge ends at 150 ns.
.tran 0.1n 1.16u

.control
set num_threads=1
run
let sense_200p = -i(vsense0)
let sense_2n = -i(vsense1)
let sense_20n = -i(vsense2)
let level_200p = v(vddio0) - v(xdut0.xcore.c)
let level_2n = v(vddio1) - v(xdut1.xcore.c)
let level_20n = v(vddio2) - v(xdut2.xcore.c)
let lag_200p = v(xdut0.xcore.pw) - v(pad0)
let x_200p = v(xdut0.xcore.x)
set wr_singlescale
set wr_vecnames
wrdata risetime_waves.txt sense_200p sense_2n sense_20n level_200p level_2n level_20n lag_200p x_200p
.endc

.end
