PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = ldo_buffer ldo_pass
CONFIG = signoff/ldo.toml

.PHONY: all netlists layouts figures headroom tests check bench-times p3-hand clean

all: netlists layouts figures

netlists: build/cells/ldo_pass.spice

build/cells/ldo_pass.spice: cells/ldo_pass.tcl
	mkdir -p build/cells
	tclsh cells/ldo_pass.tcl $@

layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl cells/%.spice
	mkdir -p build/gds
	$(MAGIC) $< > build/gds/$*.out 2>&1 || (tail -20 build/gds/$*.out; exit 1)
	test -s $@

# schematic figures at tt, because signoff sim extracts the 168 pass fingers again (about 4 min)
figures: netlists
	signoff sim $(CONFIG) buffer --corner tt --schematic
	signoff sim $(CONFIG) buffer_loop --corner tt --schematic
	signoff sim $(CONFIG) pass_transient --corner tt --schematic

headroom:
	tclsh sweeps/headroom/run.tcl

tests:
	tclsh tests/all.tcl

check: netlists layouts tests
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
