# Sizing tool

The sizing tool is the `allpin` package. Its steps read files and write files, so Make orders them and CI rebuilds them. This note covers the steps built so far. The sizing equations that the tool will code are in stacked-load.md.

## Device tables

`allpin tables` sweeps each kit device at each corner of the specification in ngspice and writes build/tables/DEVICE_CORNER.npz. Each deck holds one instance of every length of the device's fixed list, at the width of one layout finger, so that the binned model is the one that the extracted fingers use. The device and length list lives in allpin/tables.py, not in the sizing input, and Make does not resweep the tables when the sizing input changes (design review R11).

| Device | Finger width (um) | Lengths (um) | Sweep (V) |
|---|---|---|---|
| nfet_g5v0d10v5 | 4 | 0.5, 1, 2, 4 | VGS 0 to 3.3 in 25 mV, VDS 0.1 to 3.3 in 0.2 V |
| pfet_g5v0d10v5 | 4 | 0.5, 1, 2, 7 | as above, with VSG and VSD |
| nfet_01v8 | 3 | 0.15, 0.5, 1, 2 | VGS 0 to 1.8 in 25 mV, VDS 0.1 to 1.7 in 0.2 V |
| pfet_01v8 | 3 | 0.15, 0.5, 1, 2 | as above, with VSG and VSD |

Each file holds ID/W, gm/ID, gds/ID, |Vth| and Cgg as arrays over length, VDS and VGS, with the source and body at 0 V. Every run has its own folder under build/tables/ and one thread, and a process pool spreads the 24 runs over the cores, with a progress line for each. The step took 20 s on 8 cores.

The table agrees with a direct operating point. For M1's finger (4/1 um) at tt with VGS = 0.925 V and VDS = 1.9 V, close to its bias at 5 A, the table gives gm/ID = 11.94 /V and an operating point of the same device 11.94 /V (tests/test_tables.py).

## Diode B

`allpin diode` sweeps diode B as drawn in the sizing input (45 x 45 um, 2025 um² and 180 um) from 0.1 A to 5 A at each corner and writes build/tables/diode_b.csv. The deck gives the area in um² and the perimeter in um, because the 1e12 per um² that Magic and xschem write would make the diode a near short in a plain ngspice deck (R13). At tt the drop is 0.877 V at 1 A and 0.931 V at 5 A, and an operating point of the same diode at 1 A agrees within 5 mV (tests/test_diode.py).
