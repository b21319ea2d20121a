* series resistance of diode B at 5 A, tt_cold_3v0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp -40
.param apw=300 ppw=74 awk=60 pwk=31 awx=20 pwx=18 cxc=0 rsb=1e-06
.include ../common/sensor.spi
VDD VDDIO 0 3.0
VSS VSS 0 0
VSN SENSE 0 1.0
VT0 TRIM0 0 0
VT1 TRIM1 0 1.8
VT2 TRIM2 0 0
RT PAD 0 50
VRN RESET_N 0 3.0
IP PAD 0 5
.control
set num_threads=1
dc RSB 0.001 0.3 0.001
wrdata rsb_tt_cold_3v0.txt v(X) v(K) v(PAD) v(PB) i(VDD)
.endc
.end
