* rs_tolerance: largest resistance in series with diode B's junction that keeps X above VSS at 5 A

.param vdd=3.3
vddio VDDIO 0 {vdd}
vsense SENSE 0 1.0
vreset RESET_N 0 {vdd}
vtrim0 TRIM0 0 0
vtrim1 TRIM1 0 1.8
vtrim2 TRIM2 0 0
ipad PAD 0 5
rseries JB PAD 1m
xdut PAD VDDIO 0 SENSE RESET_N TRIM0 TRIM1 TRIM2 JB negative_sensor

.control
set num_threads=1
dc rseries 1m 300m 1m
meas dc x_5a_v find v(xdut.xcore_x) at=1m
echo "x_5a_v = $&x_5a_v"
if x_5a_v < 0
  echo "rs_max_ohm = 0"
else
  meas dc rs_max_ohm when v(xdut.xcore_x)=0 fall=1
  echo "rs_max_ohm = $&rs_max_ohm"
end
.endc
.end
