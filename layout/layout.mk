# LAYOUT
LAYOUT_SIZES ?= $(SIZES)
LAYOUT_DEVICES := $(shell PYTHONPATH=. $(PYTHON) -c "from allpin import topology; print(*topology.CORE_TERMINALS, *topology.TOP_TERMINALS)")
LAYOUT_DEVICE_GDS := $(LAYOUT_DEVICES:%=build/devices/%.gds)
LAYOUT_CELLS := build/gds/negative_sensor_core.gds build/gds/negative_sensor.gds
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(LAYOUT_CELLS) build/pad_diodes/metal.json

build/devices/sizes.tcl: $(LAYOUT_SIZES) allpin/cli.py allpin/sizes.py allpin/topology.py build/.setup
	$(PYTHON) -m allpin.cli devices --sizes $(LAYOUT_SIZES) --out $@

build/devices/.stamp: build/devices/sizes.tcl layout/devices.tcl
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/devices.tcl > build/devices/magic.log 2>&1 \
		|| { tail -n 3 build/devices/magic.log; exit 1; }
	@touch $@

$(LAYOUT_DEVICE_GDS): build/devices/.stamp ;

$(LAYOUT_CELLS) &: build/devices/.stamp layout/place.py $(LAYOUT_SIZES) $(SIZING) allpin/size.py allpin/sizes.py allpin/topology.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/place.py $(LAYOUT_SIZES) $(SIZING)

# Contacts, vias and straps of the pad diodes, for the resistance model
build/pad_diodes/metal.json: build/gds/negative_sensor.gds layout/diode_metal.py
	$(PYTHON_EXE) layout/diode_metal.py build/gds/negative_sensor.gds --out $@
