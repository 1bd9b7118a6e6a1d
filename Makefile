PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = ldo_buffer ldo_pass
CONFIG = signoff/ldo.toml
BENCHES = buffer buffer_loop pass_transient

.PHONY: all netlists layouts figures headroom tests check bench-times clean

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

figures: layouts
	signoff extract $(CONFIG) $(CELLS)
	signoff sim $(CONFIG) buffer --corner tt
	signoff sim $(CONFIG) buffer_loop --corner tt

headroom:
	tclsh sweeps/headroom/run.tcl

tests:
	tclsh tests/all.tcl

check: netlists layouts tests
	@echo "pending items:"
	@cat signoff/pending
	signoff run $(CONFIG)
	$(MAKE) --no-print-directory bench-times

# one corner of each bench again on the extracted cells, timed for the run-time budget
bench-times:
	@for bench in $(BENCHES); do \
		start=$$(date +%s.%N); \
		signoff sim $(CONFIG) $$bench --corner tt > build/bench_$$bench.out 2>&1 || { cat build/bench_$$bench.out; exit 1; }; \
		echo "bench $$bench at tt: $$(echo "$$(date +%s.%N) - $$start" | bc) s"; \
	done

clean:
	rm -rf build
