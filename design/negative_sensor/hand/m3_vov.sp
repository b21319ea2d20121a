M3's threshold and overdrive at the stored levels of the risetime bench, and the square-law shift
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param w3=2 l3=1 w4=4 l4=1
vdd VDDIO 0 3.3
vgate C 0 0
xm3 Y C VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w={w3} l={l3}
xm4 Y Y 0 0 sky130_fd_pr__nfet_01v8 w={w4} l={l4}

.control
set num_threads=1
* Stored levels of the 200 ps and 20 ns runs of the stand-in at tt
let level_fast = 1.77047
let level_slow = 1.73521
let gate = 3.3 - level_fast
alter vgate dc = $&gate
op
let vth_m3 = abs(@m.xm3.msky130_fd_pr__pfet_g5v0d10v5[vth])
let id_fast = -1e6 * i(vdd)
let gate = 3.3 - op1.level_slow
alter vgate dc = $&gate
op
let id_slow = -1e6 * i(vdd)
let dv = op1.level_fast - op1.level_slow
let vov_m3 = op1.level_fast - op1.vth_m3
let linear_pct = 100 * 2 * dv / vov_m3
let square_pct = 100 * (1 - ((vov_m3 - dv) / vov_m3)^2)
let replica_pct = 100 * (1 - id_slow / op1.id_fast)
echo "vth_m3 = $&op1.vth_m3"
echo "vov_m3 = $&vov_m3"
echo "id_fast_ua = $&op1.id_fast"
echo "linear_pct = $&linear_pct"
echo "square_pct = $&square_pct"
echo "replica_pct = $&replica_pct"
.endc
.end
