# dhole-biquad build

BLOCKS := ota_stage test_pair core bias dac follower squarer dhole_biquad
DRAWN := $(patsubst xschem/blocks/%.tcl,%,$(wildcard xschem/blocks/*.tcl))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
PYTHON ?= python3
CONFIG := signoff/biquad.toml

.PHONY: all schematics netlists rtl layout model sim test unit signoff corners gap flow trim-sweep clean

all: schematics netlists rtl layout model

# schematics and symbols, typed out from xschem/blocks
schematics: $(foreach b,$(BLOCKS),xschem/$(b).sch)

xschem/%.sch xschem/%.sym: xschem/blocks/%.tcl xschem/draw.tcl
	tclsh xschem/draw.tcl $< xschem

# netlists, one file a block with every subcircuit under it
netlists: $(foreach b,$(BLOCKS),build/$(b).spice)

build/%.spice: xschem/%.sch $(foreach b,$(DRAWN),xschem/$(b).sch xschem/$(b).sym) | build/.xschem
	HOME=$(CURDIR)/build $(XSCHEM) -o build -N $*.spice $<
	test -s $@

build/.xschem:
	mkdir -p build/.xschem

# counter for ngspice's d_cosim
rtl: build/freq_counter.vvp build/freq_counter_cosim.vvp

build/freq_counter.vvp: rtl/freq_counter.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# the wrapper holds each input through the bridges' unknown band
build/freq_counter_cosim.vvp: rtl/freq_counter_cosim.sv rtl/freq_counter.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# Verilog-A model of the filter, loaded through OSDI
model: build/dhole_biquad.osdi

build/dhole_biquad.osdi: model/dhole_biquad.va
	mkdir -p build
	openvaf $< -o $@
	test -s $@

# the drawn core, from its block lists
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/core.gds build/core_extracted.spice

build/core.gds: layout/core.tcl xschem/draw.tcl xschem/blocks/core.tcl xschem/blocks/ota_stage.tcl xschem/blocks/test_pair.tcl
	mkdir -p build
	rm -f $@
	$(MAGIC) layout/core.tcl </dev/null
	test -s $@

# the extraction that the filter's benches simulate, fingers merged
build/core_extracted.spice: build/core.gds layout/extract.tcl
	rm -f $@
	$(MAGIC) layout/extract.tcl </dev/null
	test -s $@

# the ac bench at typical
sim: all
	signoff sim $(CONFIG) ac --corner tt

unit:
	$(PYTHON) -m pytest -q tests

test: all unit signoff

# both configurations run, and either failing fails the target
signoff: all
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/core.toml || status=1; \
	exit $$status

# the crossings of the specification's ranges, outside CI; minutes, writes doc/corners.md
corners: all
	tclsh tools/corners.tcl

# the test-mode gap at codes 20, 36 and 52 and three corners, outside CI; minutes, writes doc/gap.md
gap: all
	tclsh tools/gap.tcl

# the counter through OpenROAD in build/flow, about two minutes; writes doc/img/counter_layout.png
COUNTER_GDS := build/flow/orfs/results/sky130hd/freq_counter/base/6_final.gds

flow:
	flow/run.sh
	klayout -zz -r tools/layout_png.py -rd gds=$(COUNTER_GDS) -rd png=doc/img/counter_layout.png \
		-rd width=600 -rd layers=met1,met2,met3,met4,met5

# the tester's trim on the model at every corner, outside CI; minutes, writes doc/trim_sweep.md
trim-sweep: all
	tclsh tools/trim_sweep.tcl

clean:
	rm -rf build
