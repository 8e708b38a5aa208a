# saa_cptrim_macro

CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl sim layout extracted flow signoff test test-rtl test-measure test-merge test-flow clean

all: rtl

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

rtl: build/rtl/cptrim_ctrl.vvp

build/rtl/cptrim_ctrl.vvp: rtl/cptrim_ctrl_cosim.sv rtl/cptrim_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s cptrim_ctrl_cosim $^

sim: rtl
	tclsh scripts/sim.tcl $(CORNER)

# drawn core, from the Magic script; Magic leaves no exit status, so the GDS is checked
layout: build/layout/cp_core.gds

build/layout/cp_core.gds: layout/cp_core.tcl ip/cp_core.sp
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cp_core.tcl < /dev/null
	test -f $@

# the core's own extraction for simulation: Magic's fingers merged into multiple devices
extracted: build/extracted/cp_core_merged.spice

build/extracted/cp_core_merged.spice: build/layout/cp_core.gds scripts/merge_extracted.tcl ip/cp_core.sp ip/cp_pump.sp
	signoff extract signoff/cp_core.toml cp_core -D merged=
	tclsh scripts/merge_extracted.tcl build/extracted/cp_core.spice $@

# search logic through the stock OpenROAD flow, in build/flow
flow:
	tclsh flow/flow.tcl

# Each configuration's wall and CPU seconds go to build/signoff-times.txt; .ci/run prints them.
signoff: rtl layout extracted
	@: > build/signoff-times.txt
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  /usr/bin/time -a -o build/signoff-times.txt -f "$$config %e %U %S" signoff run $$config || exit 1; \
	done

test-rtl:
	tclsh tests/rtl/run.tcl

test-measure:
	tclsh tests/measure/run.tcl

test-merge:
	tclsh tests/merge/run.tcl

test-flow:
	tclsh tests/flow/run.tcl

test: rtl signoff test-rtl test-measure test-merge test-flow
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf build
