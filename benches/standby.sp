* standby: VDDIO and sense-rail current with no event, pad at 0 V and at 3.3 V

.param vdd=3.3
.param vtrim=1.8
.param vsense=1.0

* PAD AT 0 V
vpad0 pad0 0 0
vddio0 vddio0 0 {vdd}
vsense0 sense0 0 {vsense}
vreset0 reset0 0 pwl(0 0 49n 0 50n {vdd})
vtrim00 trim00 0 0
vtrim10 trim10 0 {vtrim}
vtrim20 trim20 0 0
xdut0 pad0 vddio0 0 sense0 reset0 trim00 trim10 trim20 negative_sensor

* PAD AT 3.3 V
vpad3 pad3 0 {vdd}
vddio3 vddio3 0 {vdd}
vsense3 sense3 0 {vsense}
vreset3 reset3 0 pwl(0 0 49n 0 50n {vdd})
vtrim03 trim03 0 0
vtrim13 trim13 0 {vtrim}
vtrim23 trim23 0 0
xdut3 pad3 vddio3 0 sense3 reset3 trim03 trim13 trim23 negative_sensor

.tran 1n 1.3u

* Readout window starts 1 us after the falling edge of the pulse that the
* other benches apply (100 ns start, 30 ns wide, 200 ps edges).
.control
set num_threads=1
run
meas tran idd_pad0 avg i(vddio0) from=1130.2n to=1230.2n
meas tran idd_pad3 avg i(vddio3) from=1130.2n to=1230.2n
meas tran rail_pad0 avg i(vsense0) from=1130.2n to=1230.2n
meas tran rail_pad3 avg i(vsense3) from=1130.2n to=1230.2n
let idd_ua = -1e6 * idd_pad0
print idd_ua
let idd_ua = -1e6 * idd_pad3
print idd_ua
let rail_na = -1e9 * rail_pad0
print rail_na
let rail_na = -1e9 * rail_pad3
print rail_na
.endc

.end
