# Allpin-Sizer

Allpin-Sizer sizes, draws and characterises an on-die ESD peak-level sensor for a SKY130 I/O spacer cell. The first block is the negative level sensor of "On-die transient event sensors and system-level ESD testing", Paper III, section 2. It charges a storage node from the voltage across the pad's ESD diode B during a negative event and reads the stored level out later as a current on the shared sense rail. The level depends on the pulse's width, and a second event before a reset adds to it, so RESET_N clears the cell after each reading.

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
make test    # the pytest tests, after the tables, diode B's sweep, the layouts and the extraction that some of them read
```

Both install the Python package first. The device sizes come from `allpin size`, which reads the targets in design/negative_sensor/sizing.toml, the tables and diode B's series resistance (build/pad_diodes/rs.json), and writes build/sizing/untrimmed.json and predictions.csv. It sizes the drain resistor RD (the kit's high_po poly between M1's drain and X) and the gate drive of the well's reset switch MR, and predicts the readouts with RD and the nominal series resistance (doc/negative-sensor-build.md). `allpin trim` runs a fixed-seed Monte Carlo of the untrimmed cell, with the pad diodes' nominal series resistance, chooses the trim range and step, and writes build/trim/trim.json, trim-study.md and build/sizing/sizing.json with the trim legs, all three together or none. It draws M4, M5 and the legs as fingers of one width, in the counts that reach the Monte Carlo's least and greatest gain in the finest step, so each code's mirror ratio is a ratio of finger counts at every corner, and signoff's tlp bench holds the drawn step, range and reach of N(5 A) to those picks (doc/benches.md). Every schematic, netlist and layout is built from that sizing.json. `allpin calibrate` simulates the nominal curve N, the firmware table of the two-point calibration, on the project's extraction at tt, the cell as signoff simulates it. The two points of the calibration hold only at the temperature and VDDIO at which they were taken, so a part is calibrated at its operating temperature and supply. Through a 3.3 V calibration the readout moves by about 2.2 A at 1 A for 0.3 V of VDDIO (A5 and C5 in doc/design_review.rst). `allpin benches` writes the bench decks from benches/templates/ with the nominal trim code of sizing.json, the stimulus of design/negative_sensor/benches.toml and, for the tlp bench, N(5 A), which its code search aims at. `allpin shrink` predicts the calibrated error against M1's width for the shrunk_m1 fault. `make report` prints the predictions beside the figures of ngspice runs of the schematic and of signoff's bench runs (doc/sizing-tool.md).

`make` ends with `signoff run signoff/negative_sensor.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which CI prints.

The pad diodes' series resistance is part of the netlist that signoff simulates. `allpin rs` (`make rs`) estimates it from the contacts and vias of the drawn diodes and the kit's contact and sheet figures, and gives its band and nominal at every corner (doc/pad-diode-band.md, doc/pad-diodes.md). The pad diodes are drawn from the sizing input alone (build/pad_diodes/pad_diodes.gds), so their cut counts and R_s are ready before the trim study. `make extraction` extracts the flattened top cell in Magic (layout/extract.tcl), and `allpin extract` writes build/extracted/negative_sensor.spice, in which every pad-diode line carries rs_int as an expression of the corner's own contact parameters. signoff signs the top cell off on that netlist (its `extracted` setting), so every pulse row is judged by signoff itself at the nominal R_s. The netlist cannot carry the contacts' and the well's temperature terms, because ngspice does not evaluate temper in a subcircuit parameter. `allpin diode --rs` sweeps diode B at the band's ends and nominal.

`make standin`, outside CI, reruns signoff's pulse runs at the band's low end and top and with the kit's junction alone (R_s = 0), with the temperature terms, and prints every verdict. CI runs `.ci/run`, which installs the Python package, sweeps the tables, sizes the block, computes the pad diodes' series resistance, runs the trim study, builds the netlists, the nominal curve, the bench decks and the layouts, runs the guard-ring check of both cells (`make guard-rings`, layout/guard_rings.py, doc/layout.md), builds the project's extraction, runs the tests, `signoff run` and `make report`, and prints signoff/pending and the time of each step.

signoff's mismatch bench (benches/mismatch.sp) reads one sensor a run after a 1 A pulse at the nominal code, untrimmed through N, for the stretch row mismatch_spread over its 30 fixed-seed samples. `make mismatch-study`, outside CI, runs those samples with `signoff sim`, then reruns the same seeds with mismatch on one device group at a time and with each sample trimmed to its own code at 5 A, and prints each group's share of the spread (`python3 -m allpin.spread`, doc/mismatch.md).

`make crossings` runs the standby, droop, risetime and tlp benches outside CI at the corner crossings of signoff/crossings.toml on the project's extraction, and the stand-in reruns the pulse benches there with the temperature terms (doc/benches.md). `make sensitivity`, also outside CI, reruns the tlp, risetime and droop benches of the last `signoff run` at R_s = 0 and at the band's low end, nominal and top, and `python3 -m allpin.sensitivity` tabulates them (doc/pad-diodes.md). `make architecture` runs the candidate circuits of design/negative_sensor/architecture/ as edits of the project's extraction at the band's low end, nominal and top, at the corners and the crossings, and prints the tables of doc/architecture-study.md. It takes about an hour on 8 cores, and some of its runs need looser options than signoff's (listed in the note). `python3 design/negative_sensor/architecture/stress.py` and `idle.py` run the gate-stress and headroom cases that signoff's corners do not reach (VDDIO 3.0 and 3.6 V, the band's top, RESET_N held low, a positive event) and a 1 A event after a long idle, on a candidate or on the built cell (`--candidate built`); signoff's own stress bench prints the same gate figures at the nominal case. `make readout-study`, outside CI, runs the readout study (doc/readout-study.md): each candidate of the READOUT list as an edit of the built cell's extraction, its signal, supply and width stations at the five corners, its binding rows at the band's ends and the crossings, signoff's 30 mismatch samples with its own netlist and the gate-stress cases, and writes doc/readout-study-tables.md. The measures it takes (signal, slope, pedestal, supply and width estimates through a corner's own calibration, the untrimmed reading with and without N's clamp) are `allpin.signal`.

## Runs on a Dask cluster

The trim study (`allpin trim`), the nominal curve (`allpin calibrate`), the mismatch study (`python3 -m allpin.spread`) and the architecture study scripts run their ngspice runs through one executor, a process pool on the local cores by default (`--jobs N`). To send the same run list to a Dask cluster, start a scheduler and workers and give its address:

```
dask scheduler --port 8786
dask worker tcp://HOST:8786 --nworkers 8 --nthreads 1     # on every machine, in the project's folder
allpin trim --scheduler tcp://HOST:8786                     # or export ALLPIN_SCHEDULER=tcp://HOST:8786
```

Each run writes its own folder, so every worker must see the project's build folder and $PDK_ROOT at the same paths as the machine that starts the list, and have the `allpin` package and ngspice installed. The architecture scripts have been run on the local pool only, and on a cluster their folder design/negative_sensor/architecture must be importable by the workers. A run that fails on a worker fails the list. The Dask executor needs `pip install ".[dask]"` (the `distributed` package of PyPI), which `make setup` installs with the test tools.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, LEF and every bench at every corner of the specification |
| xschem | netlists the generated schematics with the PDK's xschemrc |
| ngspice 45 | every simulation, with the PDK's combined/sky130.lib.spice |
| Magic | draws every device with the PDK's generators and extracts the top cell for signoff |
| KLayout (klayout.db in $PYTHON_EXE) | placement, rings, routing and labels |
| Python 3.11 with pytest and numpy | the `allpin` package and its tests |
| dask.distributed (`distributed` on PyPI) | the executor that sends a run list to a Dask cluster, and its test |

The PDK is sky130A under $PDK_ROOT. Nothing of the PDK is copied into this repository.

## Layout of the repository

| Path | Contents |
|---|---|
| allpin/ | the sizing and trim tool (`allpin` command) |
| design/negative_sensor/ | sizing input (sizing.toml), bench stimulus (benches.toml), committed copies of the generated sizing.json and predictions.csv, the first-pass sizes, hand-calculation decks and the rise-time candidate study |
| xschem/ | generated schematics and symbols, committed copies of build/xschem |
| benches/ | testbench decks for `signoff run`, generated from benches/templates/ and committed |
| layout/ | Magic device and extraction scripts, KLayout placement and pad-diode scripts, contact and strap count of the pad diodes, guard-ring check |
| signoff/ | locked limits, configuration, pending list |
| doc/ | design notes, reports and the review table design_review.rst |
| tests/ | pytest tests, cases, fixtures and fault patches |

Generated schematics, sizing.json, predictions.csv, trim.json, calibration.csv, doc/trim-study.md and the bench decks are refreshed with `make views` and committed. signoff checks that the committed copies equal the built ones.
