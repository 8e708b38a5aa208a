# saa_cptrim_macro

CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl sim layout extracted flow model trim-proc signoff test test-rtl test-measure test-merge test-flow
.PHONY: test-model test-sweeps crossed sweeps fb-dummy clean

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

# model against the extracted core at one corner, through the sign-off's netlists
model: extracted
	signoff sim signoff/cptrim.toml model --corner $(CORNER) --samples 0 -j 1

# production trim on the model, then on transistors at typical (several CPU minutes)
trim-proc: rtl
	tclsh scripts/trim_proc.tcl model
	tclsh scripts/trim_proc.tcl transistors

# search logic through the stock OpenROAD flow, in build/flow
flow:
	tclsh flow/flow.tcl

# The configurations run side by side, each with its log in build/, and each one's wall and CPU
# seconds go to build/signoff-times.txt, which .ci/run prints. Every configuration runs to its
# verdict even when another fails. cptrim, the longer one (about five eighths of the CPU), may
# use every core and each other configuration half of them, so that a configuration with few runs
# left leaves its cores to the other. One codesweep run took 63 CPU s alone, 75 s each with eight
# at once and 89 s each with sixteen at once on an 8-core machine (doc/failures.md, Clean-clone
# runs, on a fixed split of the cores that this replaced).
NPROC := $(shell nproc)
JOBS_MAIN := $(NPROC)
JOBS_REST := $(shell j=$$(( $(NPROC) / 2 )); [ $$j -ge 1 ] || j=1; echo $$j)

signoff: rtl layout extracted
	@: > build/signoff-times.txt
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in cptrim) jobs=$(JOBS_MAIN) ;; *) jobs=$(JOBS_REST) ;; esac; \
	  echo "signoff run $$config -j $$jobs (log in build/signoff-$$name.log)"; \
	  /usr/bin/time -a -o build/signoff-times.txt -f "$$config %e %U %S" \
	    signoff run $$config -j $$jobs > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

test-rtl:
	tclsh tests/rtl/run.tcl

test-measure:
	tclsh tests/measure/run.tcl

test-merge:
	tclsh tests/merge/run.tcl

test-flow:
	tclsh tests/flow/run.tcl

test-model:
	tclsh tests/model/run.tcl

test-sweeps:
	tclsh tests/sweeps/run.tcl

# Runs outside CI, each on two cores. Their configurations live in sweeps/, so CONFIGS leaves
# them out. A failed row does not stop a sweep, since failures are recorded too.
SEEDS ?= 4

crossed: rtl layout extracted
	-signoff run sweeps/crossed.toml -j 2 --out build/crossed

sweeps: rtl layout extracted
	-signoff sim sweeps/sweeps.toml codes compliance -j 2 --out build/sweeps/curves
	tclsh sweeps/curves.tcl build/sweeps/curves doc
	-signoff sim sweeps/sweeps.toml macro --corner tt --samples $(SEEDS) -j 2 --out build/sweeps/seeds
	tclsh sweeps/seeds.tcl build/sweeps/seeds/spec/macro

# Macro at tt with and without the clock-load dummy on fb: the patch goes on a copy, whose
# core layout and logic are this tree's (the patch touches neither).
fb-dummy: rtl layout extracted
	rm -rf build/fb_dummy
	mkdir -p build/fb_dummy/copy/build
	rsync -a --exclude build --exclude .git ./ build/fb_dummy/copy/
	cp -r build/rtl build/layout build/extracted build/fb_dummy/copy/build/
	cd build/fb_dummy/copy && patch -p1 < sweeps/fb_dummy_removed.patch
	signoff sim signoff/cptrim.toml macro --corner tt --samples 0 -j 1 --out build/fb_dummy/with & \
	(cd build/fb_dummy/copy && signoff sim signoff/cptrim.toml macro --corner tt --samples 0 -j 1 \
	  --out build/without) & \
	wait
	tclsh sweeps/fb_dummy.tcl build/fb_dummy/with/spec/macro/tt/run.log \
	  build/fb_dummy/copy/build/without/spec/macro/tt/run.log

test: rtl signoff test-rtl test-measure test-merge test-flow test-model test-sweeps
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf build
