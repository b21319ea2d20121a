* 0 A pulse, reset, then 5 A pulse, tt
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
VRN RESET_N 0 PWL(0 0 50n 0 60n 3.3 3000n 3.3 3010n 0 3100n 0 3110n 3.3)
IP1 PAD 0 PULSE(0 0 100n 0.2n 0.2n 29.8n 1)
IP2 PAD 0 PULSE(0 5 4000n 0.2n 0.2n 29.8n 1)
.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 vntol=1e-7
tran 0.05n 6150n 0 0.02n
let lev = v(VDDIO)-v(C)
let rd = -i(VSN)
meas tran pw1 FIND v(PW) AT=2900n
meas tran pw2 FIND v(PW) AT=3990n
meas tran x2 FIND v(X) AT=3990n
meas tran lev2pre FIND lev AT=3990n
meas tran xmin2 MIN v(X) from=4000n to=4031n
meas tran dpw2 FIND v(PW) AT=4029n
meas tran lev2 FIND lev AT=4030.2n
meas tran rd2 FIND rd AT=6030n
echo "$&pw1 $&pw2 $&x2 $&lev2pre $&xmin2 $&dpw2 $&lev2 $&rd2" > seq_tt_a0_b5.res
.endc
.end
