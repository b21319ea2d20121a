CORNERS = {
    "tt": ("tt", 27, 3.3),
    "ss": ("ss", 27, 3.3),
    "ff": ("ff", 27, 3.3),
    "tt_cold": ("tt", -40, 3.3),
    "tt_hot": ("tt", 125, 3.3),
    "ff_hot": ("ff", 125, 3.3),
    "ss_cold": ("ss", -40, 3.3),
    "tt_3v0": ("tt", 27, 3.0),
    "ss_3v0": ("ss", 27, 3.0),
    "ff_3v0": ("ff", 27, 3.0),
    "tt_cold_3v0": ("tt", -40, 3.0),
    "ss_cold_3v0": ("ss", -40, 3.0),
    "ff_hot_3v0": ("ff", 125, 3.0),
    "tt_hot_3v0": ("tt", 125, 3.0),
}

HEAD = """.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {lib}
.temp {temp}
.param apw=300 ppw=74 awk=60 pwk=31 awx=20 pwx=18 cxc={cxc} rsb={rsb}
.include ../common/sensor.spi
VDD VDDIO 0 {vdd}
VSS VSS 0 0
VSN SENSE 0 1.0
VT0 TRIM0 0 0
VT1 TRIM1 0 1.8
VT2 TRIM2 0 0
RT PAD 0 50
"""
