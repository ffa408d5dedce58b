PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dipico_tia.toml
FRAME_RUN := build/signoff/dipico_tia.sim.frame/spec/frame/tt

.PHONY: all logic frame test check crossings clean layout layout-png

all: logic

logic: build/tia_seq.spice

build/tia_seq.v: rtl/tia_seq.sv tools/synth.tcl
	mkdir -p build
	TMPDIR=/tmp OUT_DIR=build yosys -q -l build/synth.log -c tools/synth.tcl

build/tia_seq.spice: build/tia_seq.v tools/gates2spice.py
	$(PYTHON) tools/gates2spice.py $< -o $@

# whole macro at typical, outputs plotted to build/frame.png
frame: logic
	$(SIGNOFF) sim $(CONFIG) frame --corner tt
	$(PYTHON) tools/plot_frame.py $(FRAME_RUN)/frame_outputs.txt build/frame.png

layout: build/tia_core.gds

build/tia_core.gds: layout/tia_core.tcl
	mkdir -p build
	cd build && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../layout/tia_core.tcl > magic.log

# doc/tia_core_layout.png is generated from build/tia_core.gds
layout-png: build/tia_core.gds
	klayout -zz -r tools/layout_png.py -rd gds=build/tia_core.gds -rd png=doc/tia_core_layout.png

test: logic
	$(PYTHON) -m pytest -q tests

check: test
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
