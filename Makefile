PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK PYTHON_EXE

ALLPIN = $(PYTHON) -m allpin.cli
SIZING = design/negative_sensor/sizing.toml
STIMULUS = design/negative_sensor/benches.toml
SIZES = build/sizing/sizing.json
UNTRIMMED = build/sizing/untrimmed.json
CELLS = negative_sensor_core negative_sensor
XSCHEMRC = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
# Used ahead of their own sections
RS = build/pad_diodes/rs.json build/pad_diodes/rs.md
EXTRACTED = build/extracted/negative_sensor.spice

SCHEMATICS = $(foreach cell,$(CELLS),build/xschem/$(cell).sch build/xschem/$(cell).sym)
NETLISTS = $(foreach cell,$(CELLS),build/netlist/$(cell).spice)

.PHONY: all setup tables size trim calibrate benches rs extraction guard-rings report schematics netlist views layout signoff standin crossings sensitivity architecture mismatch-study readout-study test clean

all: netlist layout signoff

# PYTHON PACKAGES
setup: build/.setup

build/.setup: pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@touch $@

# DEVICE TABLES
# They depend on the kit and the fixed device list only, never on the sizing input.
TABLES = build/tables/.stamp

tables: $(TABLES) build/tables/diode_b.csv

$(TABLES): allpin/tables.py allpin/spice.py signoff/negative_sensor.limits.toml build/.setup
	$(ALLPIN) tables --out build/tables
	@touch $@

build/tables/diode_b.csv: $(SIZING) allpin/diode.py allpin/size.py allpin/tables.py allpin/spice.py signoff/negative_sensor.limits.toml build/.setup
	$(ALLPIN) diode --input $(SIZING) --out build/tables

# SIZING
size: $(UNTRIMMED)

$(UNTRIMMED) build/sizing/predictions.csv &: $(SIZING) $(TABLES) build/tables/diode_b.csv $(RS) allpin/size.py \
	  allpin/devices.py allpin/drain.py allpin/poly.py
	$(ALLPIN) size --input $(SIZING) --tables build/tables --rs build/pad_diodes/rs.json --out build/sizing

# TRIM STUDY
# Runs on the untrimmed netlist with the pad diodes' series resistance and adds
# the legs, so the chain runs one way.
TRIM = build/trim/trim.json build/trim/trim-study.md

trim: $(TRIM)

$(TRIM) $(SIZES) &: $(UNTRIMMED) $(SIZING) $(RS) allpin/trim.py allpin/size.py allpin/spice.py allpin/topology.py \
	  allpin/extraction.py
	$(ALLPIN) trim --untrimmed $(UNTRIMMED) --input $(SIZING) --rs build/pad_diodes/rs.json --out build/trim \
	  --sizing-out $(SIZES)

# SCHEMATICS
schematics: $(SCHEMATICS)

$(SCHEMATICS) &: $(SIZES) allpin/cli.py allpin/schematic.py allpin/sizes.py allpin/topology.py build/.setup
	$(ALLPIN) schematic --sizes $(SIZES) --out build/xschem

# xschem exits 1 without a user folder, and runs started together need undo in memory.
build/netlist/%.spice: build/xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set top_is_subckt 1; set lvs_netlist 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/build/xschem" \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem could not find a symbol for $@"; rm -f $@; exit 1; }

netlist: $(NETLISTS)

# Simulation netlists keep the junction areas of the kit's symbols, which the
# LVS netlists leave out.
SIM_NETLISTS = $(foreach cell,$(CELLS),build/netlist/sim/$(cell).spice)

build/netlist/sim/%.spice: build/xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/netlist/sim $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set top_is_subckt 1; set lvs_netlist 0; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/build/xschem" \
	  -o build/netlist/sim -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem could not find a symbol for $@"; rm -f $@; exit 1; }

# NOMINAL CURVE
# The firmware table, at tt on the project's extraction with signoff's own
# options, the cell as signoff simulates it. Faults keep the committed copy.
CURVE = build/calibration/calibration.csv

calibrate: $(CURVE)

$(CURVE): $(EXTRACTED) $(SIZES) $(SIZING) $(STIMULUS) benches/templates/tlp.sp.in signoff/negative_sensor.toml allpin/calibrate.py \
	  allpin/benches.py allpin/tlp.py allpin/waves.py
	@mkdir -p build/calibration
	$(ALLPIN) calibrate --netlist $(EXTRACTED) --sizing $(SIZES) --out $@

# BENCH DECKS
# The tlp deck searches the code against N(5 A), so it follows the nominal curve.
BENCH_NAMES = standby droop risetime swing tlp stress mismatch
BENCHES = $(foreach bench,$(BENCH_NAMES),build/benches/$(bench).sp)

benches: $(BENCHES)

$(BENCHES) &: $(SIZES) $(SIZING) $(STIMULUS) $(CURVE) $(foreach bench,$(BENCH_NAMES),benches/templates/$(bench).sp.in) \
	  allpin/benches.py allpin/tlp.py allpin/mismatch.py build/.setup
	$(ALLPIN) benches --sizing $(SIZES) --curve $(CURVE) --out build/benches

# Committed copies of the generated schematics, sizing and benches
views: schematics $(SIZES) $(CURVE) $(BENCHES) $(RS)
	cp $(SCHEMATICS) xschem/
	cp $(BENCHES) benches/
	cp build/pad_diodes/rs.md doc/pad-diode-band.md
	cp $(SIZES) build/sizing/predictions.csv build/trim/trim.json design/negative_sensor/
	cp build/trim/trim-study.md doc/
	cp $(CURVE) design/negative_sensor/

# LAYOUT
include layout/layout.mk

# GUARD RINGS
# The project's check of the rings around every pad-facing diffusion, on both
# built cells. It reads the GDS only, and reruns only when a cell changes, as
# under a fault that edits the built GDS.
GUARD_RINGS = build/guard_rings.txt

guard-rings: $(GUARD_RINGS)

$(GUARD_RINGS): $(LAYOUT_CELLS) layout/guard_rings.py layout/diode_metal.py
	$(PYTHON_EXE) layout/guard_rings.py $(LAYOUT_CELLS) > $@.part; status=$$?; cat $@.part; \
	  if [ $$status -eq 0 ]; then mv $@.part $@; else rm -f $@; exit 1; fi

# PAD DIODES
# The series resistance of the drawn pad diodes from the layout's cuts and
# straps and the kit's sheet figures, its band at every corner and the
# nominal, then diode B swept at the band's ends and nominal.
PAD_METAL = build/pad_diodes/metal.json
BAND_SWEEP = build/pad_diodes/diode_b_band.csv

rs: $(RS) $(BAND_SWEEP)

$(RS) &: $(PAD_METAL) build/tables/diode_b.csv $(SIZING) signoff/negative_sensor.limits.toml signoff/crossings.toml \
	  allpin/pad_diode.py allpin/size.py build/.setup
	$(ALLPIN) rs --metal $(PAD_METAL) --out build/pad_diodes

$(BAND_SWEEP): $(RS) $(SIZING) allpin/diode.py
	$(ALLPIN) diode --rs build/pad_diodes/rs.json --out build/pad_diodes

# PROJECT'S EXTRACTION
# The top cell's netlist that signoff simulates: Magic's extraction of the
# flattened GDS, with rs_int on every pad-diode line from the cut counts. Paths
# are relative, so a fault build that edits the GDS extracts its own copy.

extraction: $(EXTRACTED)

build/extracted/negative_sensor.magic.spice: build/gds/negative_sensor.gds layout/flatten.py layout/extract.tcl
	$(PYTHON_EXE) layout/flatten.py build/gds/negative_sensor.gds build/extracted/negative_sensor.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl > build/extracted/magic.log 2>&1 \
		|| { tail -n 3 build/extracted/magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; tail -n 3 build/extracted/magic.log; exit 1; }

$(EXTRACTED): build/extracted/negative_sensor.magic.spice $(RS) allpin/extraction.py allpin/standin.py build/.setup
	$(ALLPIN) extract --magic $< --rs build/pad_diodes/rs.json --out $@

# SIGN-OFF
# Every view that signoff compares with its committed copy is built first.
signoff: netlist layout guard-rings $(TRIM) $(CURVE) $(BENCHES) $(RS) $(EXTRACTED)
	signoff run signoff/negative_sensor.toml

# BAND'S OTHER POINTS
# Outside CI. signoff simulates every pulse row at the nominal R_s of the
# project's extraction. The stand-in reruns those run folders at the band's low end and top
# and with the junction alone (R_s = 0), with the temperature terms of the
# contacts and the well, and prints every verdict without gating on it.
PULSE_ROWS = calibrated_error rise_time droop normal_swing
STANDIN_BANDS = low top zero

standin: build/.setup $(RS)
	for band in $(STANDIN_BANDS); do \
	  $(PYTHON) -m allpin.standin --study --band $$band --out build/standin/$$band $(PULSE_ROWS) || exit 1; \
	done

# CORNER CROSSINGS
# Outside CI. signoff sim runs the project's extraction, whose netlist has no
# temperature terms, and the stand-in reruns those folders at the nominal R_s
# of each crossing with them, failing on any run that is missing or voids.
CROSSINGS = tt,ss_cold,ff_hot_3v0,ff_rc_high,ss_rc_low,ss_cold_rc_low,ss_cold_3v0_rc_low,ff_hot_rc_high

crossings: netlist layout build/.setup $(RS) $(EXTRACTED)
	signoff sim signoff/crossings.toml standby
	signoff sim signoff/crossings.toml droop
	signoff sim signoff/crossings.toml risetime
	signoff sim signoff/crossings.toml tlp
	$(PYTHON) -m allpin.standin --study --runs build/signoff/crossings.sim.droop/spec --out build/crossings \
	  --corners $(CROSSINGS) droop
	$(PYTHON) -m allpin.standin --study --runs build/signoff/crossings.sim.risetime/spec --out build/crossings \
	  --corners $(CROSSINGS) rise_time
	$(PYTHON) -m allpin.standin --study --runs build/signoff/crossings.sim.tlp/spec --out build/crossings \
	  --corners $(CROSSINGS) calibrated_error

# SENSITIVITY TO THE SERIES RESISTANCE
# Outside CI. The pulse benches of signoff's last run again at R_s = 0 and at
# the band's low end, nominal and top, every verdict printed and none held to
# signoff/pending. A run that voids is named by allpin.sensitivity, and the
# loop goes on to the next band.
SENSITIVITY_BANDS = zero low nominal top

sensitivity: build/.setup $(RS)
	for band in $(SENSITIVITY_BANDS); do \
	  $(PYTHON) -m allpin.standin --study --band $$band --out build/sensitivity/$$band \
	    calibrated_error rise_time droop || echo "sensitivity: a run of the $$band band failed"; \
	done
	$(PYTHON) -m allpin.sensitivity build/sensitivity

# ARCHITECTURE STUDY
# Outside CI. Each candidate of design/negative_sensor/architecture/netlists.py
# is an edit of the project's extraction, run at the band's low end, nominal
# and top of every corner and crossing; the tables of doc/architecture-study.md
# are printed from the run folders.
ARCHITECTURE = design/negative_sensor/architecture

architecture: build/.setup $(RS) $(EXTRACTED) $(TABLES) build/tables/diode_b.csv
	$(PYTHON) $(ARCHITECTURE)/study.py --keep || echo "architecture: some runs voided; the note gives the options they took"
	$(PYTHON) $(ARCHITECTURE)/table.py $$($(PYTHON) -c "import sys; sys.path.insert(0, '$(ARCHITECTURE)'); \
	  import netlists; print(' '.join(netlists.STUDY))")
	$(PYTHON) $(ARCHITECTURE)/predict.py

# MISMATCH SPREAD
# Outside CI. signoff's 30 samples of the mismatch bench, then the same seeds
# with mismatch on one device group at a time and each sample trimmed to its
# own code at 5 A, every run in its own folder.
mismatch-study: build/.setup $(EXTRACTED) $(BENCHES)
	signoff sim signoff/negative_sensor.toml mismatch
	$(PYTHON) -m allpin.spread --runs build/signoff/negative_sensor.sim.mismatch/spec/mismatch --out build/spread

# READOUT STUDY
# Outside CI. Each candidate of netlists.READOUT is an edit of the built cell's
# extraction, screened at tt_hot and tt, then run at the five corners, the
# band's ends and the crossings, on signoff's 30 mismatch samples and in the
# gate-stress cases; doc/readout-study.md takes its tables from the last step.
READOUT_CANDIDATES = $$($(PYTHON) -c "import sys; sys.path.insert(0, '$(ARCHITECTURE)'); \
  import netlists; print(' '.join(netlists.READOUT))")

readout-study: build/.setup $(RS) $(EXTRACTED) $(BENCHES)
	signoff sim signoff/negative_sensor.toml mismatch
	$(PYTHON) $(ARCHITECTURE)/readout.py --screen --keep
	$(PYTHON) $(ARCHITECTURE)/readout.py --keep
	$(PYTHON) $(ARCHITECTURE)/readout.py --tail --keep
	failed=0; for candidate in $(READOUT_CANDIDATES); do \
	  $(PYTHON) $(ARCHITECTURE)/stress.py --candidate $$candidate --out build/readout-stress --checks standby \
	    --options "reltol=3e-3 method=gear" > /dev/null || failed=1; \
	done; \
	$(PYTHON) $(ARCHITECTURE)/readout_table.py > doc/readout-study-tables.md && exit $$failed

# PREDICTIONS BESIDE NGSPICE
# Reads the run folders of signoff's last run.
report: $(SIZES) build/netlist/negative_sensor.spice build/.setup
	$(ALLPIN) report --predictions build/sizing/predictions.csv --out build/report

# Some tests read the device tables, diode B's sweep, the untrimmed sizing, the
# layout and the project's extraction.
test: build/.setup $(TABLES) build/tables/diode_b.csv $(UNTRIMMED) layout $(EXTRACTED)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
