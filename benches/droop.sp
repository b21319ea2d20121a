* droop: stored level 100 ns after a 1 A and a 5 A pulse and up to 2 us after the pulse start

.param vdd=3.3
.param vtrim=1.8
.param vsense=1.0
.param rise=200p
.param width=30n
.param flat={width - rise}
.param rline=50

* The pulse source is a TLP line in its Norton form, a current source across the
* line's 50 ohm. The 50 ohm also holds the pad after the pulse, because a floating
* pad creeps through diode B's sidewall knee at 0.1 V and ngspice voids the run there.

* 1 A PULSE
vddio1 vddio1 0 {vdd}
vsense1 sense1 0 {vsense}
vreset1 reset1 0 pwl(0 0 49n 0 50n {vdd})
vtrim01 trim01 0 0
vtrim11 trim11 0 {vtrim}
vtrim21 trim21 0 0
ipad1 pad1 0 pulse(0 1 100n {rise} {rise} {flat} 10u)
rline1 pad1 0 {rline}
xdut1 pad1 vddio1 0 sense1 reset1 trim01 trim11 trim21 negative_sensor

* 5 A PULSE
vddio5 vddio5 0 {vdd}
vsense5 sense5 0 {vsense}
vreset5 reset5 0 pwl(0 0 49n 0 50n {vdd})
vtrim05 trim05 0 0
vtrim15 trim15 0 {vtrim}
vtrim25 trim25 0 0
ipad5 pad5 0 pulse(0 5 100n {rise} {rise} {flat} 10u)
rline5 pad5 0 {rline}
xdut5 pad5 vddio5 0 sense5 reset5 trim05 trim15 trim25 negative_sensor

.tran 0.1n 2.12u

.control
set num_threads=1
run
let level_1a = v(vddio1) - v(xdut1.xcore.c)
let level_5a = v(vddio5) - v(xdut5.xcore.c)
set wr_singlescale
set wr_vecnames
wrdata droop_levels.txt level_1a level_5a
.endc

.end
