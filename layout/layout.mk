# LAYOUT
LAYOUT_SIZES ?= $(SIZES)
LAYOUT_DEVICES := $(shell PYTHONPATH=. $(PYTHON) -c "from allpin import topology; print(*topology.CORE_TERMINALS, *topology.TOP_TERMINALS)")
LAYOUT_DEVICE_GDS := $(LAYOUT_DEVICES:%=build/devices/%.gds)
LAYOUT_CELLS := build/gds/negative_sensor_core.gds build/gds/negative_sensor.gds
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

PAD_DEVICE_DIR = build/pad_diodes/devices
PAD_DIODES_GDS = build/pad_diodes/pad_diodes.gds

.PHONY: layout
layout: $(PAD_DIODES_GDS) build/pad_diodes/metal.json $(LAYOUT_CELLS)

build/devices/sizes.tcl: $(LAYOUT_SIZES) allpin/cli.py allpin/sizes.py allpin/topology.py build/.setup
	$(PYTHON) -m allpin.cli devices --sizes $(LAYOUT_SIZES) --out $@

build/devices/.stamp: build/devices/sizes.tcl layout/devices.tcl
	DEVICE_DIR=build/devices magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/devices.tcl > build/devices/magic.log 2>&1 \
		|| { tail -n 3 build/devices/magic.log; exit 1; }
	@touch $@

$(LAYOUT_DEVICE_GDS): build/devices/.stamp ;

$(LAYOUT_CELLS) &: build/devices/.stamp layout/place.py $(LAYOUT_SIZES) $(SIZING) allpin/size.py allpin/sizes.py allpin/topology.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/place.py $(LAYOUT_SIZES) $(SIZING)

# PAD DIODES ALONE
# DB and DA as in negative_sensor, from the sizing input alone, so their cut
# counts are known before the trim study.
$(PAD_DEVICE_DIR)/sizes.tcl: $(SIZING) allpin/sizes.py allpin/size.py allpin/topology.py build/.setup
	$(PYTHON) -m allpin.sizes --input $(SIZING) --out $@

$(PAD_DEVICE_DIR)/.stamp: $(PAD_DEVICE_DIR)/sizes.tcl layout/devices.tcl
	DEVICE_DIR=$(PAD_DEVICE_DIR) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/devices.tcl \
		> $(PAD_DEVICE_DIR)/magic.log 2>&1 || { tail -n 3 $(PAD_DEVICE_DIR)/magic.log; exit 1; }
	@touch $@

$(PAD_DIODES_GDS): $(PAD_DEVICE_DIR)/.stamp layout/pad_diodes.py layout/place.py $(SIZING) allpin/size.py allpin/sizes.py
	$(PYTHON_EXE) layout/pad_diodes.py $(SIZING) --devices $(PAD_DEVICE_DIR) --out $@

# Contacts, vias and straps of the pad diodes, for the resistance model
build/pad_diodes/metal.json: $(PAD_DIODES_GDS) layout/diode_metal.py
	$(PYTHON_EXE) layout/diode_metal.py $(PAD_DIODES_GDS) --out $@
