# Device sizes for the loader's tests: the first pass (design/negative_sensor/first_pass.toml)
# with the drain resistor and the well's reset of the build added at the tool's sizes.
# Lengths and widths in um, diode area in um2 and perimeter in um.

kit = "sky130"

# ESD DIODES
[device.DB]
model = "diode_pw2nd_05v5"
role = "diode B, pad protection to VSS"
w = 45.0
l = 45.0

[device.DA]
model = "diode_pd2nw_05v5"
role = "diode A, pad protection to VDDIO"
w = 45.0
l = 45.0

# SENSE DEVICE AND WELL BIAS
[device.M1]
model = "nfet_g5v0d10v5"
role = "sense NMOS, gate at VSS, source at PAD"
w = 40.0
l = 1.0
nf = 10

[device.MB1]
model = "nfet_g5v0d10v5"
role = "well bias, ties PW to VSS while PAD is high"
w = 1.0
l = 0.5

[device.MB2]
model = "nfet_g5v0d10v5"
role = "well bias, ties PW to PAD while PAD is below VSS"
w = 20.0
l = 0.5
nf = 5


# DRAIN RESISTOR AND THE WELL'S RESET
[device.RD]
model = "res_high_po_0p35"
role = "drain resistor, equal segments in series"
w = 0.35
l = 9.43
nf = 4

[device.MR]
model = "nfet_g5v0d10v5"
role = "ties PW to VSS while RESET_N is low"
w = 0.42
l = 4.0

[device.MRP]
model = "pfet_g5v0d10v5"
role = "pull-up of MR's gate"
w = 0.42
l = 2.0

[device.MRN]
model = "nfet_g5v0d10v5"
role = "pull-down of MR's gate"
w = 3.0
l = 0.5

[device.MRC]
model = "nfet_g5v0d10v5"
role = "clamp of MR's gate"
w = 0.42
l = 0.5

# PEAK DETECTOR
[device.M2A]
model = "pfet_g5v0d10v5"
role = "upper half of the stacked load of M1, diode-connected, VDDIO to K"
w = 16.0
l = 0.5
nf = 4

[device.M2B]
model = "pfet_g5v0d10v5"
role = "lower half of the stacked load of M1, diode-connected, K to X, in its own well at K"
w = 16.0
l = 0.5
nf = 4

[device.D1]
model = "pfet_g5v0d10v5"
role = "charging diode from C to X, diode-connected PMOS"
w = 2.0
l = 0.5

[device.M6]
model = "pfet_g5v0d10v5"
role = "storage capacitor on C"
w = 7.0
l = 7.0

[device.M7]
model = "pfet_g5v0d10v5"
role = "reset switch, C to VDDIO"
w = 0.42
l = 1.0

# READOUT
[device.M3]
model = "pfet_g5v0d10v5"
role = "converts the stored level to a current"
w = 2.0
l = 1.0

[device.M4]
model = "nfet_01v8"
role = "mirror input, diode-connected"
w = 4.0
l = 1.0

[device.M5]
model = "nfet_01v8"
role = "mirror output to SENSE, base leg"
w = 6.0
l = 1.0
nf = 2

# TRIM LEGS
[device.ML0]
model = "nfet_01v8"
role = "trim leg of 1 unit"
w = 3.0
l = 1.0

[device.ML1]
model = "nfet_01v8"
role = "trim leg of 2 units"
w = 6.0
l = 1.0
nf = 2

[device.ML2]
model = "nfet_01v8"
role = "trim leg of 4 units"
w = 12.0
l = 1.0
nf = 4

[device.MS0]
model = "nfet_01v8"
role = "switch of the 1-unit leg"
w = 1.0
l = 0.15

[device.MS1]
model = "nfet_01v8"
role = "switch of the 2-unit leg"
w = 2.0
l = 0.15

[device.MS2]
model = "nfet_01v8"
role = "switch of the 4-unit leg"
w = 4.0
l = 0.15
