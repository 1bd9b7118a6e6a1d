PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SWELT = tool/swelt
CELLS = ldo_buffer ldo_pass ldo_core
DRAWN = ldo_buffer ldo_pass ldo_core
CONFIG = signoff/ldo.toml
PYTHON_EXE ?= python3
KIT_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

.PHONY: all tables sizing sizing-wide netlists decks layouts pictures rings density buffers predict loop bode figures headroom mismatch tests check bench-times p3-hand characterise clean

all: tables sizing netlists decks layouts pictures buffers predict loop figures

tables: build/tables/done

build/tables/done: sweeps/tables/mosfet.sp tool/tables.tcl tool/lib/tables.tcl tool/lib/corners.tcl tool/lib/ngspice.tcl signoff/ldo.limits.toml
	$(SWELT) tables
	touch $@

# the sizes of ldo_pass and ldo_buffer, with the predictions checked against the benches
SIZED = build/sizing/ldo_pass.tcl build/sizing/ldo_buffer.tcl build/sizing/ldo_core.tcl build/sizing/buffers.tcl

sizing: $(SIZED)

$(SIZED) &: build/tables/done spec/regulator.tcl signoff/ldo.limits.toml tool/size.tcl tool/buffers.tcl tool/lib/size.tcl tool/lib/coresize.tcl tool/lib/loop.tcl tool/lib/limits.tcl tool/lib/model.tcl tool/lib/ngspice.tcl benches/buffer.sp benches/dropout.sp
	$(SWELT) size -compare

# the second specification, 0 mA to 10 mA, printed and not gating, 6 to 8 minutes on two
# cores outside CI
sizing-wide: tables
	-$(SWELT) size -limits tests/cases/sizing/wide_load.limits.toml -regulator tests/cases/sizing/wide_load.regulator.tcl -out build/sizing_wide -compare -corners "tt ss_cold ss_hot"

# the benches of ldo_core, written from the specification
DECKS = stability regulation dropout psrr transient core_quiescent headroom

decks: $(DECKS:%=build/benches/%.sp)

$(DECKS:%=build/benches/%.sp) &: $(DECKS:%=tool/templates/%.sp) tool/benches.tcl tool/lib/benches.tcl spec/regulator.tcl signoff/ldo.limits.toml
	$(SWELT) benches -out build/benches

netlists: $(CELLS:%=build/cells/%.spice)

$(CELLS:%=build/cells/%.spice) &: $(SIZED) tool/netlist.tcl
	$(SWELT) netlist -out build/cells

buffers: sizing
	$(SWELT) buffers

predict: tables
	$(SWELT) predict

loop: tables netlists
	$(SWELT) loop
	$(SWELT) loop -compare

# the Bode plots committed in doc/
bode: tables netlists
	$(SWELT) loop -bode doc -loads "0 5"

layouts: $(DRAWN:%=build/gds/%.gds)

build/gds/ldo_core.gds: build/gds/ldo_buffer.gds build/gds/ldo_pass.gds

build/gds/%.gds: layout/%.tcl layout/lib.tcl cells/%.spice spec/%.tcl
	mkdir -p build/gds
	$(MAGIC) $< > build/gds/$*.out 2>&1 || (tail -20 build/gds/$*.out; exit 1)
	test -s $@

# the picture of doc/ldo_core_layout.png
pictures: build/pictures/ldo_core.png

build/pictures/ldo_core.png: build/gds/ldo_core.gds layout/render.py
	mkdir -p build/pictures
	$(PYTHON_EXE) layout/render.py $< $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $@ 900

# guard rings of every cell, and the pass device's source and drain metal in ldo_pass and ldo_core
rings: layouts
	$(PYTHON_EXE) layout/rings.py $(DRAWN:%=build/gds/%.gds)

density: layouts
	$(PYTHON_EXE) layout/density.py $(KIT_LEF) spec/ldo_pass.tcl build/gds/ldo_pass.gds ldo_pass ldo_pass_pfet VOUT VIN
	$(PYTHON_EXE) layout/density.py $(KIT_LEF) spec/ldo_pass.tcl build/gds/ldo_core.gds ldo_core ldo_pass_pfet VOUT VIN

# schematic figures at tt, because signoff sim extracts the 168 pass fingers again (about 4 min)
figures: netlists
	signoff sim $(CONFIG) buffer --corner tt --schematic
	signoff sim $(CONFIG) buffer_loop --corner tt --schematic
	signoff sim $(CONFIG) pass_transient --corner tt --schematic

headroom:
	tclsh sweeps/headroom/run.tcl

# the mismatch budget of ldo_core in doc/core.rst, about 5 minutes on five cores
mismatch: netlists
	$(SWELT) mismatch -samples 40

# the long forms outside CI, about 40 minutes on six cores
characterise:
	tclsh benches/characterise.tcl

tests: layouts
	tclsh tests/all.tcl
	for suite in tests/*.test; do tclsh $$suite || exit 1; done
	@echo "listed misses (in signoff/pending, not gating):"
	-tclsh tests/misses.tcl

check: netlists decks layouts tables tests rings density
	@echo "pending items:"
	@cat signoff/pending
	signoff run $(CONFIG)
	$(MAKE) --no-print-directory bench-times p3-hand

p3-hand:
	tclsh benches/p3_hand.tcl build/signoff/ldo/spec/values.csv build/signoff/ldo/netlists/ldo_pass.spice cells/ldo_pass.spice

bench-times:
	tclsh benches/times.tcl

clean:
	rm -rf build
