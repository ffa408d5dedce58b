PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dipico_tia.toml
FRAME_RUN := build/signoff/dipico_tia.sim.frame/spec/frame/tt

FLOW_NETLIST := build/flow/results/sky130hd/tia_seq/base/6_final.v
FLOW_SOURCES := rtl/tia_seq.sv flow/config.mk flow/tia_seq.sdc flow/post_cts.tcl flow/run.sh
SEQ_PORTS := clk rst_n phi_rst phi_smp rst mid smp cds

.PHONY: all flow logic layout layout-png frame test check crossings mismatch clean

all: flow logic layout

flow: $(FLOW_NETLIST)

# ORFS tracks none of the project's own settings, so any change reruns the whole flow.
$(FLOW_NETLIST): $(FLOW_SOURCES)
	rm -rf build/flow
	mkdir -p build
	flow/run.sh > build/flow.log 2>&1 || { tail -n 30 build/flow.log; exit 1; }
	tail -n 1 build/flow.log
	test -s $@

logic: build/tia_seq.spice

build/tia_seq.spice: $(FLOW_NETLIST) tools/gates2spice.py
	$(PYTHON) tools/gates2spice.py $< -o $@ --ports $(SEQ_PORTS)

# whole macro at typical, outputs plotted to build/frame.png
frame: logic
	$(SIGNOFF) sim $(CONFIG) frame --corner tt
	$(PYTHON) tools/plot_frame.py $(FRAME_RUN)/frame_outputs.txt build/frame.png

layout: build/tia_core.gds

# Magic exits 0 when the script stops on an error, so the old layout is removed first
# and the new one must exist afterwards.
build/tia_core.gds: layout/tia_core.tcl
	mkdir -p build
	rm -f $@
	cd build && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../layout/tia_core.tcl > magic.log 2>&1
	test -s $@ || { tail -n 20 build/magic.log; exit 1; }

# doc/tia_core_layout.png is generated from build/tia_core.gds
layout-png: build/tia_core.gds
	klayout -zz -r tools/layout_png.py -rd gds=build/tia_core.gds -rd png=doc/tia_core_layout.png

test: logic
	$(PYTHON) -m pytest -q tests

check: test
	$(SIGNOFF) run signoff/tia_core.toml
	$(SIGNOFF) run $(CONFIG)

# each block's shortest bench at the corners that the ranges allow beyond sign-off's,
# run once outside CI; every log is kept in build/crossings/ and the rows are printed
CROSSING_CORNERS := fast_low_supply slow_passives_low fast_passives_high
CROSSING_BENCHES := startup stability sh gain leakage noise

crossings: logic layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner \
	    > build/crossings/$$bench.$$corner.txt 2>&1 \
	    || echo "crossings: $$bench at $$corner exited $$?" >> build/crossings/$$bench.$$corner.txt; \
	done; done
	cat build/crossings/*.txt | grep -E '^(row |crossings:)'

# crosstalk, gain, overrange and 10 kHz supply rejection over 10 fixed-seed mismatch samples at tt
MISMATCH_BENCHES := crosstalk gain overrange psr_10k

mismatch: logic layout
	mkdir -p build/mismatch
	for bench in $(MISMATCH_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 10 > build/mismatch/$$bench.txt 2>&1 \
	    || echo "mismatch: $$bench exited $$?" >> build/mismatch/$$bench.txt; \
	done
	cat build/mismatch/*.txt | grep -E '^(row |mismatch:|[a-z_0-9]+ tt mismatch)'

clean:
	rm -rf build
