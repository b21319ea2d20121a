# Allpin-Sizer

Allpin-Sizer sizes, draws and characterises an on-die ESD peak-level sensor for a SKY130 I/O spacer cell. The first block is the negative level sensor of "On-die transient event sensors and system-level ESD testing", Paper III, section 2. It stores the peak voltage across the pad's ESD diode B during a negative event and reads it out later as a current on the shared sense rail.

The block is two cells. `negative_sensor_core` holds the sensor, and `negative_sensor` adds the pad's ESD diodes A and B with their guard rings. Each diode is a row of 45 junction stripes under plates and buses sized for a 5 A pulse (doc/layout.md).

| Port | Kind | Level | Function |
|---|---|---|---|
| PAD | inout | -1 V to 3.3 V | I/O pad |
| VDDIO | supply | 3.3 V | I/O supply |
| VSS | ground | 0 V | I/O ground |
| SENSE | current output | held at 1.0 V | negative sense rail, the cell sinks the readout current |
| RESET_N | input | 0 or 3.3 V | low clears the stored level |
| TRIM0, TRIM1, TRIM2 | input | 0 or 1.8 V | binary trim code of the M5 mirror |

## Use

On a fresh machine of the `chip` kind, each of two commands does all its own set-up:

```
make         # tables, sizing, trim study, schematics, netlists, nominal curve, benches, layouts, then signoff run
make test    # the pytest tests, after the tables and diode B's sweep that some of them read
```

Both install the Python package first. The device sizes come from `allpin size`, which reads the targets in design/negative_sensor/sizing.toml and the tables, and writes build/sizing/untrimmed.json and predictions.csv. `allpin trim` runs a fixed-seed Monte Carlo of the untrimmed cell, chooses the trim range and step, and writes build/trim/trim.json, trim-study.md and build/sizing/sizing.json with the trim legs, all three together or none. Every schematic, netlist and layout is built from that sizing.json. `allpin calibrate` simulates the nominal curve N, the firmware table of the two-point calibration. `allpin benches` writes the bench decks from benches/templates/ with the nominal trim code of sizing.json, the stimulus of design/negative_sensor/benches.toml and, for the tlp bench, N(5 A), which its code search aims at. `allpin shrink` predicts the calibrated error against M1's width for the shrunk_m1 fault. `make report` prints the predictions beside the figures of ngspice runs of the schematic and of the stand-in (doc/sizing-tool.md).

`make` ends with `signoff run signoff/negative_sensor.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which CI prints.

Where a pending row starts with 'tool:', signoff's own run cannot measure the row, and `make standin` measures it in a rerun of signoff's run folders with the drawn pad diodes' own series resistance in place of the kit's rs_int. `allpin rs` (`make rs`) estimates that resistance from the layout's contacts and vias and the kit's sheet and contact figures, gives its band and nominal at every corner (doc/pad-diode-band.md, doc/pad-diodes.md), and `allpin diode --rs` sweeps diode B at the band's ends and nominal. The stand-in runs every corner at its nominal R_s. The calibrated_error, droop, rise_time and normal_swing rows are such cases, because the PDK's pad-diode models stop ngspice at the pulse edges (doc/design_review.rst, R14). `make standin` runs every such row at every corner it names and fails when a run is missing or fails, or when a row's outcome differs from its pending reason. A row whose reason says "unmet in the stand-in" must miss, and every other row must hold. CI runs `.ci/run`, which installs the Python package, sweeps the tables, runs the tests, sizes the block, runs the trim study, builds the netlists, the nominal curve, the bench decks and the layouts, computes the pad diodes' series resistance, runs `signoff run`, `make standin` and `make report`, and prints signoff/pending and the time of each step.

`make crossings` runs the standby, droop and risetime benches outside CI at the corner crossings of signoff/crossings.toml, with the stand-in for the pulse benches (doc/benches.md). `make sensitivity`, also outside CI, reruns the tlp, risetime and droop benches of the last `signoff run` at R_s = 0 and at the band's low end, nominal and top, and `python3 -m allpin.sensitivity` tabulates them (doc/pad-diodes.md).

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, LEF and every bench at every corner of the specification |
| xschem | netlists the generated schematics with the PDK's xschemrc |
| ngspice 45 | every simulation, with the PDK's combined/sky130.lib.spice |
| Magic | draws every device with the PDK's generators |
| KLayout (klayout.db in $PYTHON_EXE) | placement, rings, routing and labels |
| Python 3.11 with pytest and numpy | the `allpin` package and its tests |

The PDK is sky130A under $PDK_ROOT. Nothing of the PDK is copied into this repository.

## Layout of the repository

| Path | Contents |
|---|---|
| allpin/ | the sizing and trim tool (`allpin` command) |
| design/negative_sensor/ | sizing input (sizing.toml), bench stimulus (benches.toml), committed copies of the generated sizing.json and predictions.csv, the first-pass sizes, hand-calculation decks and the rise-time candidate study |
| xschem/ | generated schematics and symbols, committed copies of build/xschem |
| benches/ | testbench decks for `signoff run`, generated from benches/templates/ and committed |
| layout/ | Magic device script, KLayout placement script, contact and strap count of the pad diodes |
| signoff/ | locked limits, configuration, pending list |
| doc/ | design notes, reports and the review table design_review.rst |
| tests/ | pytest tests, cases, fixtures and fault patches |

Generated schematics, sizing.json, predictions.csv, trim.json, calibration.csv, doc/trim-study.md and the bench decks are refreshed with `make views` and committed. signoff checks that the committed copies equal the built ones.
