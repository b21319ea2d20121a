* power-up, ramp 0.1 us, reset tie, ff_hot
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.param apw=300 ppw=74 awk=60 pwk=31 awx=20 pwx=18 cxc=0 rsb=1e-06
.include ../common/sensor_capwells.spi
VDD VDDIO 0 PWL(0 0 10n 0 110.0n 3.3)
VSS VSS 0 0
VSN SENSE 0 1.0
VT0 TRIM0 0 0
VT1 TRIM1 0 1.8
VT2 TRIM2 0 0
RT PAD 0 50
VRN RESET_N 0 PWL(0 0 10n 0 110.0n 3.3)
IP PAD 0 0
.control
set num_threads=1
option reltol=1e-5 abstol=1e-14 vntol=1e-7
tran 0.1n 3110.0n 0 0.5n
let dxk = v(X)-v(K)
let dcx = v(C)-v(X)
let dcv = v(C)-v(VDDIO)
let dkv = v(K)-v(VDDIO)
let dxv = v(X)-v(VDDIO)
let rd = -i(VSN)
meas tran dxkmax MAX dxk from=0 to=3110.0n
meas tran dcxmax MAX dcx from=0 to=3110.0n
meas tran dcvmax MAX dcv from=0 to=3110.0n
meas tran dkvmax MAX dkv from=0 to=3110.0n
meas tran dxvmax MAX dxv from=0 to=3110.0n
meas tran pwmax MAX v(PW) from=0 to=3110.0n
meas tran pwmin MIN v(PW) from=0 to=3110.0n
meas tran xmin MIN v(X) from=0 to=3110.0n
meas tran cend FIND v(C) AT=3105.0n
meas tran xend FIND v(X) AT=3105.0n
meas tran kend FIND v(K) AT=3105.0n
meas tran pwend FIND v(PW) AT=3105.0n
meas tran rdend FIND rd AT=3105.0n
meas tran cpre FIND v(C) AT=1010.0n
meas tran rdpre FIND rd AT=1010.0n
echo "$&dxkmax $&dcxmax $&dcvmax $&dkvmax $&dxvmax $&pwmax $&pwmin $&xmin $&cend $&xend $&kend $&pwend $&rdend $&cpre $&rdpre" > pu_ff_hot_r0.1_tie.res
wrdata pu_ff_hot_r0.1_tie.txt v(VDDIO) v(X) v(K) v(C) v(PW) rd
.endc
.end
