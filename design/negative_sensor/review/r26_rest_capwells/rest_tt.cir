* rest after reset, no pad event, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param apw=300 ppw=74 awk=60 pwk=31 awx=20 pwx=18 cxc=0 rsb=1e-06
.include ../common/sensor_capwells.spi
VDD VDDIO 0 3.3
VSS VSS 0 0
VSN SENSE 0 1.0
VT0 TRIM0 0 0
VT1 TRIM1 0 1.8
VT2 TRIM2 0 0
RT PAD 0 50
VRN RESET_N 0 PWL(0 0 50n 0 60n 3.3)
IP PAD 0 0
.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 vntol=1e-7
tran 1n 1m 0 2u
let lev = v(VDDIO)-v(C)
let rd = -i(VSN)
let dcx = v(C)-v(X)
meas tran lev2u FIND lev AT=2u
meas tran lev100u FIND lev AT=100u
meas tran lev1m FIND lev AT=0.5m
meas tran lev10m FIND lev AT=0.99m
meas tran rd2u FIND rd AT=2u
meas tran rd100u FIND rd AT=100u
meas tran rd1m FIND rd AT=0.5m
meas tran rd10m FIND rd AT=0.99m
meas tran x10m FIND v(X) AT=0.99m
meas tran k10m FIND v(K) AT=0.99m
meas tran idd10m FIND i(VDD) AT=0.99m
echo "$&lev2u $&lev100u $&lev1m $&lev10m $&rd2u $&rd100u $&rd1m $&rd10m $&x10m $&k10m $&idd10m" > rest_tt.res
wrdata rest_tt.txt v(X) v(K) v(C) rd
.endc
.end
