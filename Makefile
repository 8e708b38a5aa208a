# saa_cptrim_macro

CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl sim signoff test test-rtl test-measure clean

all: rtl

rtl: build/rtl/cptrim_ctrl.vvp

build/rtl/cptrim_ctrl.vvp: rtl/cptrim_ctrl_cosim.sv rtl/cptrim_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s cptrim_ctrl_cosim $^

sim: rtl
	tclsh scripts/sim.tcl $(CORNER)

# Each configuration's wall and CPU seconds go to build/signoff-times.txt; .ci/run prints them.
signoff: rtl
	@: > build/signoff-times.txt
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  /usr/bin/time -a -o build/signoff-times.txt -f "$$config %e %U %S" signoff run $$config || exit 1; \
	done

test-rtl:
	tclsh tests/rtl/run.tcl

test-measure:
	tclsh tests/measure/run.tcl

test: rtl signoff test-rtl test-measure
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf build
