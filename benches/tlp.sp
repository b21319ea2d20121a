* tlp: readout after one pulse of 0.5 A to 5 A, at each of the eight trim codes

.param vdd=3.3
.param vtrim=1.8
.param vsense=1.0
.param rise=200p
.param width=30n
.param flat={width - rise}
.param rline=50

* One station is a TLP line in Norton form on its own sensor, with its own
* supply and sense rail, so each station's SENSE current is read apart. The
* idle station sees no pulse and gives the leakage floor.
.subckt tlp_station trim0 trim1 trim2 reset ipeak=1
vddio vddio 0 {vdd}
vsense sense 0 {vsense}
ipad pad 0 pulse(0 {ipeak} 100n {rise} {rise} {flat} 10u)
rline pad 0 {rline}
xdut pad vddio 0 sense reset trim0 trim1 trim2 negative_sensor
.ends

vreset reset 0 pwl(0 0 49n 0 50n {vdd})

* The stored level is held while the trim pins step through codes 0 to 7,
* one every 100 ns from 300 ns, and SENSE is read 90 ns into each slot.
vtrim0 trim0 0 pwl(0 0 400n 0 401n {vtrim} 500n {vtrim} 501n 0 600n 0 601n {vtrim} 700n {vtrim} 701n 0
+ 800n 0 801n {vtrim} 900n {vtrim} 901n 0 1000n 0 1001n {vtrim})
vtrim1 trim1 0 pwl(0 0 500n 0 501n {vtrim} 700n {vtrim} 701n 0 900n 0 901n {vtrim})
vtrim2 trim2 0 pwl(0 0 700n 0 701n {vtrim})

xs0 trim0 trim1 trim2 reset tlp_station ipeak=0.5
xs1 trim0 trim1 trim2 reset tlp_station ipeak=1.0
xs2 trim0 trim1 trim2 reset tlp_station ipeak=1.5
xs3 trim0 trim1 trim2 reset tlp_station ipeak=2.0
xs4 trim0 trim1 trim2 reset tlp_station ipeak=2.5
xs5 trim0 trim1 trim2 reset tlp_station ipeak=3.0
xs6 trim0 trim1 trim2 reset tlp_station ipeak=3.5
xs7 trim0 trim1 trim2 reset tlp_station ipeak=4.0
xs8 trim0 trim1 trim2 reset tlp_station ipeak=4.5
xs9 trim0 trim1 trim2 reset tlp_station ipeak=5.0
xidle trim0 trim1 trim2 reset tlp_station ipeak=0

.tran 0.5n 1.1u

.control
set num_threads=1
run
let s0p5 = -i(v.xs0.vsense)
let s1p0 = -i(v.xs1.vsense)
let s1p5 = -i(v.xs2.vsense)
let s2p0 = -i(v.xs3.vsense)
let s2p5 = -i(v.xs4.vsense)
let s3p0 = -i(v.xs5.vsense)
let s3p5 = -i(v.xs6.vsense)
let s4p0 = -i(v.xs7.vsense)
let s4p5 = -i(v.xs8.vsense)
let s5p0 = -i(v.xs9.vsense)
let idle = -i(v.xidle.vsense)
set wr_singlescale
set wr_vecnames
wrdata tlp_waves.txt s0p5 s1p0 s1p5 s2p0 s2p5 s3p0 s3p5 s4p0 s4p5 s5p0 idle
.endc

.end
