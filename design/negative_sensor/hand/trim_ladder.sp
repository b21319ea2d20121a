Trim ladder at the 5 A readout: step and range of the equal-finger mirror with the legs' source switches
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param wf=0.83 ws=9 ls=0.26
vsense SENSE 0 1.0
vtrim TRIM 0 1.8
* M4's current at code 3's 5 A readout, 79.9 uA over 17/3
iy 0 Y 14.1u

* M4
xm4a Y Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xm4b Y Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xm4c Y Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1

* M5
vm5 SENSE D5 0
xm5_0 D5 Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xm5_1 D5 Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xm5_2 D5 Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xm5_3 D5 Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xm5_4 D5 Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xm5_5 D5 Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xm5_6 D5 Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xm5_7 D5 Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xm5_8 D5 Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xm5_9 D5 Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xm5_10 D5 Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xm5_11 D5 Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xm5_12 D5 Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xm5_13 D5 Y 0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1

* ML0 and MS0
vl0 SENSE DL0 0
xl0_0 DL0 Y T0 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xs0 T0 TRIM 0 0 sky130_fd_pr__nfet_01v8 w={1*ws*wf} l={ls}

* ML1 and MS1
vl1 SENSE DL1 0
xl1_0 DL1 Y T1 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xl1_1 DL1 Y T1 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xs1 T1 TRIM 0 0 sky130_fd_pr__nfet_01v8 w={2*ws*wf} l={ls}

* ML2 and MS2
vl2 SENSE DL2 0
xl2_0 DL2 Y T2 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xl2_1 DL2 Y T2 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xl2_2 DL2 Y T2 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xl2_3 DL2 Y T2 0 sky130_fd_pr__nfet_01v8 w={wf} l=1
xs2 T2 TRIM 0 0 sky130_fd_pr__nfet_01v8 w={4*ws*wf} l={ls}

.control
set num_threads=1
op
let step_pct = 100 * i(vl0) / i(vm5)
let range_pct = 100 * (i(vl0) + i(vl1) + i(vl2)) / i(vm5)
print step_pct range_pct
.endc
.end
