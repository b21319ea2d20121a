* tlp pulse 1 A, rise 0.2 ns, ff_hot
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.param apw=300 ppw=74 awk=60 pwk=31 awx=20 pwx=18 cxc=7.3f rsb=1e-6
.include ../common/sensor_capwells.spi
VDD VDDIO 0 3.3
VSS VSS 0 0
VSN SENSE 0 1.0
VT0 TRIM0 0 0
VT1 TRIM1 0 1.8
VT2 TRIM2 0 0
RT PAD 0 50

VRN RESET_N 0 PWL(0 0 50n 0 60n 3.3)
IP PAD 0 PULSE(0 1 100n 0.2n 0.2n 29.8n 1)
.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 vntol=1e-7
tran 0.05n 2150.2n 0 0.02n
let dcx = v(C)-v(X)
let dxk = v(X)-v(K)
let dpw = v(PW)-v(PAD)
let lev = v(VDDIO)-v(C)
let rd = -i(VSN)
meas tran xmin MIN v(X) from=100n to=130.2n
meas tran kmin MIN v(K) from=100n to=130.2n
meas tran xmax MAX v(X) from=100n to=2150.2n
meas tran padmin MIN v(PAD) from=100n to=130.2n
meas tran dcxmax MAX dcx from=100n to=2150.2n
meas tran dxkmax MAX dxk from=60n to=2150.2n
meas tran dpwmax MAX dpw from=100n to=130.2n
meas tran ymax MAX v(Y) from=100n to=2150.2n
meas tran levend FIND lev AT=130.2n
meas tran lev0 FIND lev AT=180.2n
meas tran lev1 FIND lev AT=2130.2n
meas tran rd1 FIND rd AT=2130.2n
meas tran rdpre FIND rd AT=99n
meas tran levpre FIND lev AT=99n
echo "$&xmin $&kmin $&xmax $&padmin $&dcxmax $&dxkmax $&dpwmax $&ymax $&levend $&lev0 $&lev1 $&rd1 $&rdpre $&levpre" > ff_hot_i1_r0.2.res
.endc
.end
