# saa_cptrim_macro

A trimmed charge pump for the clock PLL of a SKY130 processor. The main pump is a 20 uA cascoded
current-steering pump whose up current has a 6-bit binary trim. In production a replica pump,
a unity-gain buffer, a comparator and a successive-approximation search set the trim code so
that the up/down mismatch is 1 % or less at the supply and temperature of the trim. The code
that is best at 27 C, 1.8 V, held over 1.62 to 1.98 V and -20 to 110 C, keeps |Iup - Idn|
within 0.24 % (held-code row below); the search's own code can lie 2 codes from that best code
(listed in `signoff/pending`). Every block is a transistor-level SPICE subcircuit on
the sky130A devices nfet_01v8, pfet_01v8, pfet_01v8_lvt (the dump follower's PMOS input
pair), res_high_po and cap_mim_m3_1; the search logic is
SystemVerilog, and a real-number SystemVerilog model of the analog part (`model/`,
doc/model.md) stands around it in the logic's bench. The datasheet is doc/datasheet.md.

```
 ref ─> input buffer ─┬──────────────> pfd <── input buffer <── fb
                      │  (matched dummy and multiplexer on fb)   │ up/dn (main)
                      v                                          │ rup/rdn (replica, crosswise)
                ctrl (cptrim_ctrl) ── trim_mode, code[5:0] ────> │
                      ^                                          v
                      │ cmp                          cp_core: main pump ──────────> cpout
                      │                                       replica pump ──> rep
                 comparator <── rep against vbuf ─── repnode (0.125 pF, bootstrapped precharge)
                      ^                                  ^
                      └──────────── vbuf <── buffer <── cpout
   cp_bias: 10 uA reference -> vbp vbpc vbn vbnc, block currents
```

## Results

The sign-off tool `signoff` is a tool that this project needs: it is installed on the build
machine, and `make test` runs it on each configuration in `signoff/`. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on the list in
`signoff/pending`.

The source column says what each figure was simulated on: the drawn core's merged extraction
(`make extracted`) with the other blocks as schematics, which signoff labels "schematic" because
only cp_core has a layout, or the model, the RTL and the routed logic for the last rows. The figures come from the clean-clone run of `.ci/run` on
commit 488b62f (2026-12-23; `build/signoff/*/spec/table.md` and `values.csv` of that run); the
run of commit 7877fd3, on the same circuits, gave every figure the same. The held-code, single-current and dump rows are rows of
`signoff/blocks.toml`.

| row | limit | tt | ss_cold | ff_hot | bench | source |
|---|---|---|---|---|---|---|
| residual \|Iup-Idn\| after trim at 0.9 V, trimmed and read at the same corner, read once settled in test mode | <= 1.0 % | 0.805 % | 0.371 % | 0.393 % | macro | extracted core, other blocks schematic |
| \|Iup-Idn\| at 0.9 V with the code best at 27 C, 1.8 V held, worst of 1.62/1.98 V and -20/110 C, for the corner's process | <= 1.0 % (blocks) | 0.202 % | 0.209 % | 0.237 % | heldcode | extracted core, other blocks schematic |
| residual under mismatch, mean + 3 sigma (16 seeds) | <= 1.5 % | 1.42 % (mean 0.42 %, sigma 0.33 %) | | | macro, 16 samples | extracted core, other blocks schematic |
| residual, stretch | <= 0.5 % | 0.805 % | | | macro | extracted core, other blocks schematic |
| mismatch 0.50 to 1.05 V at 1.62 V, worse of -20 and 110 C | <= 2 % | 2.81 % | 2.92 % | 2.70 % | compliance | extracted core, other blocks schematic |
| each current alone at DC, 0.50 to 1.05 V at 1.62 V against 0.9 V, gates set by line edges, worse of -20 and 110 C | within 5 % (blocks) | 0.097 % | 0.118 % | 0.092 % | single | extracted core, other blocks schematic |
| each current 0.50 to 1.05 V against 0.9 V on a 0.8 V/us ramp, gates started by .ic, worse of -20 and 110 C | within 5 % | 1.53 % | 1.62 % | 1.47 % | compliance | extracted core, other blocks schematic |
| dump against out with a lone 20 uA in the dump follower, 0.50 to 1.05 V after a step to 0.40 V, worse of -20 and 110 C | <= 25 mV (blocks) | 1.48 mV | 1.41 mV | 1.60 mV | single | extracted core, other blocks schematic |
| mismatch 0.40 to 1.20 V, stretch | <= 2 % | 6.27 % | 7.05 % | 5.75 % | compliance | extracted core, other blocks schematic |
| current 0.40 to 1.20 V, stretch | within 5 % | 10.6 % | 10.9 % | 10.4 % | compliance | extracted core, other blocks schematic |
| smallest trim step | >= 0.4 % | 0.461 % | 0.459 % | 0.472 % | codesweep | extracted core, other blocks schematic |
| largest trim step | <= 0.6 % | 0.525 % | 0.514 % | 0.530 % | codesweep | extracted core, other blocks schematic |
| trim reach from mid-code | >= 12 % | 15.4 % | 15.3 % | 15.4 % | codesweep | extracted core, other blocks schematic |
| untrimmed \|Iup-Idn\| at code 32, reported | | 0.29 % | 0.37 % | 0.39 % | codesweep | extracted core, other blocks schematic |
| trim_en to done | <= 160 cycles | 158.3 | 158.3 | 158.3 | macro | extracted core, other blocks schematic |
| trimmed code against the best code of a settled sweep of the same pump | within 1 | 2 (33 / 31) | 1 (32 / 31) | 1 (32 / 31) | macro | extracted core, other blocks schematic |
| charge against phase error, deviation from a line | <= 3 % | 0.47 % | 0.71 % | 1.00 % | linearity | extracted core, other blocks schematic |
| supply current, normal mode: vdd pin, with 25.8 uA estimated for the logic by the flow; the 10 uA into ibias is not included | <= 200 uA | 215.2 uA | | | macro | extracted core, other blocks schematic |
| supply current, trim: vdd pin, with 106.7 uA estimated for the logic by the flow; the 10 uA into ibias is not included | <= 450 uA | 445.0 uA | | | macro | extracted core, other blocks schematic |
| buffer phase margin, worse of two loads | >= 60 deg | 85.9 deg | 98.3 deg | 73.7 deg | buffer | extracted core, other blocks schematic |
| model against transistors, charge a pulse at 9 codes | <= 0.3 % | 0.177 % | 0.114 % | 0.175 % | model | model against the extracted core |
| logic bench failures (721 trims around the model) | 0 | 0 | | | logic | search RTL around the model (Icarus) |
| outputs unknown after reset (Icarus) | 0 | 0 | | | reset | search RTL (Icarus) |
| flow violations, setup and hold slack, worst of slow and fast with a 5 % derate | 0, >= 0, >= 0 | 0, 0.627 ns, 0.147 ns | | | flow | routed search logic (stock flow) |

The flow row comes from the routed search logic (`doc/logic_flow.md`, `make flow` on the commit
"Search logic: trial code and code register on their own clock gates"). The blocks' own budgets
and the review's covering runs are rows of `signoff/blocks.toml`, and `doc/design_review.rst`
gives their figures. Rows that are missed are in `signoff/pending` with their reasons, and the
design failures met so far, with the attempts on each missed row, are in `doc/failures.md`.
The datasheet is `doc/datasheet.md`.

## Commands

| command | what it does |
|---|---|
| `make sim CORNER=tt` | runs the whole macro at tt, ss or ff in ngspice from reset through trim to locked pumping, and prints the trim sequence and the code as it runs |
| `make layout` | draws the pump core with Magic from `layout/cp_core.tcl` into `build/layout/cp_core.gds` |
| `make extracted` | extracts the core with `signoff extract` and merges its parallel fingers into `build/extracted/cp_core_merged.spice`, the netlist that the core's configuration simulates |
| `make test-merge` | runs the finger merge against known answers and inputs that must fail |
| `make flow` | takes the search logic through the stock OpenROAD flow on sky130hd in `build/flow`, times it at the slow and fast corners and estimates its supply current |
| `make test-flow` | runs the flow's report reader against known answers and reports that must fail |
| `make model CORNER=tt` | fits the real-number model (`model/cptrim_model.sv`) to block runs of the extracted core at one corner and prints its error against the pumped charge (`doc/model.md`) |
| `make test-model` | runs the model's fit and error against known answers and inputs that must fail, and checks the model's equations |
| `make trim-proc` | runs the production trim (`scripts/trim_proc.tcl`) on the logic and the model in Icarus, then on the whole macro at tt in ngspice (`doc/trim_proc.md`) |
| `make test` | builds the logic and the core from source, runs `signoff run` on each configuration in `signoff/`, then the project's own tests, and prints `signoff/pending` |
| `make crossed` | runs each block's shortest bench at the crossed corners of `sweeps/crossed.toml` into `build/crossed` (`doc/crossed_corners.md`); not part of CI |
| `make sweeps` | runs the 64-code sweeps at the three corners, the 0.3 to 1.3 V compliance sweeps and the macro over `SEEDS` mismatch seeds (4 unless given), and redraws the plots in `doc/` (`doc/sweeps.md`); not part of CI |
| `make fb-dummy` | runs the macro at tt with and without the clock-load dummy on fb, the second on a patched copy in `build/fb_dummy` (review R10) |
| `make test-sweeps` | runs the seed summary against known answers and inputs that must fail |

`make test` needs ngspice 45 with its Icarus co-simulation library, Icarus Verilog, tclsh, Magic,
`signoff` and the sky130A PDK under `$PDK_ROOT`. `scripts/layout_png.py`, which draws
`doc/cp_core_layout.png`, needs a Python with the klayout module (`$PYTHON_EXE`). `.ci/run` checks for them and calls
`make test`.

## Run time

CI runs every bench at its corners, samples and faults, one ngspice run a core, and must stay
within 150 CPU minutes, since a machine may have only 2 cores. `.ci/run` prints the wall and CPU
minutes of each configuration's `signoff run` and of the whole run at its end. The whole run is
well over that budget (listed as `ci_cpu`). The clean-clone run of commit 488b62f (`bash
.ci/run` with an empty HOME on 8 cores, 2026-12-23), with cptrim on every core and the other
configurations on half of them, printed:

| configuration | wall minutes | CPU minutes | verdict |
|---|---|---|---|
| signoff/cp_core.toml | 2.08 | 3.18 | SIGNOFF PASS |
| signoff/blocks.toml | 46.07 | 128.51 | SIGNOFF OPEN |
| signoff/cptrim.toml | 45.80 | 223.54 | SIGNOFF OPEN |
| whole run | 46.35 | 355.53 | every project test passed |

The clean-clone run of 3960807, before the dump follower fix and with each configuration on
every core, took 111.0 minutes of wall time and 797.5 CPU minutes, and the project's CI for
that commit stopped at its 120-minute limit; the project's CI passed on dfd8a84, with the
present sharing, in 6984 s. No bench, tolerance, corner or count changed between those runs and
488b62f but the single bench's 0.40 V level, held 1.5 us longer. In the run of 488b62f each
bench's runs took, in minutes of wall time from their files' times (up to twelve runs sharing
the 8 cores):

| bench | configuration | runs | wall minutes a run |
|---|---|---|---|
| macro | cptrim | 19: 3 corners and 16 samples | 11.0 to 13.4 |
| compliance | cptrim | 3 corners, each at -20 and 110 C | 7.2 to 8.0 |
| linearity | cptrim | 3 | 7.4 to 7.6 |
| codesweep | cptrim | 19: 3 corners and 16 samples | 0.9 to 1.4 |
| charge | blocks | 3 | 10.9 to 13.3 |
| wake | blocks | 3 | 13.5 to 14.6 |
| mismatch | blocks | 16 samples | 2.8 to 4.2 |
| chain | blocks | 3 | 3.6 to 4.0 |
| forced | blocks | 3 | 2.1 to 5.6 |
| pfd | blocks | 3 | 3.0 to 3.2 |
| single | blocks | 3 corners, each at -20 and 110 C | 1.5 to 1.8 |
| comparator | blocks | 3 | 1.1 to 1.9 |
| heldcode, precharge, buffer | blocks, cptrim | 3 each | 0.2 or less |

In the run of 3960807 the wake, mismatch and charge benches' runs took 130, 168 and 110 minutes
of wall time in all, against 42, 54 and 36 here, and a macro run about 34 minutes, with up to
sixteen runs sharing the 8 cores; which part of that the follower fix saved and which the
lighter sharing has not been separated. The macro
bench took 12.85 CPU minutes alone at tt on the deck of 3960807.

The macro deck's tolerances were set on the first cut against a run at ten times tighter
tolerances (reltol 1e-4, abstol 1e-13, vntol 1e-7, chgtol 1e-15, 25 ps largest step, trtol 1):
xtrtol 2 until done and 7 after it kept the trimmed code, the residual within 0.001 % and the
supply currents within 1.1 uA of it, and xtrtol 3 or more moved the trimmed code
(doc/failures.md). On the drawn core a 1 ns largest step and Gear integration after done were
each tried and saved nothing (237 against 240 CPU s to done, and 759 against 733 CPU s in all).
The charge and wake benches run at a 200 ps largest step, which moves their figures by 0.003 fC
and 0.001 % from a run at 50 ps.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one block a file: pfd, cp_bias, cp_pump, cp_core, repnode, buffer, comparator, the logic's mixed-signal wrapper ctrl, and the top cptrim |
| `layout/` | the Magic script that draws the pump core |
| `rtl/` | the search logic and its one-vector wrapper for ngspice's d_cosim |
| `flow/` | the OpenROAD flow script for the search logic, its flow configuration and its timing constraints |
| `benches/` | plain ngspice decks, one per bench, with their measurement scripts in `benches/measure/` and shared instance lists in `benches/fixture/` |
| `scripts/` | the macro run, the finger merge of the extracted core, and the layout picture |
| `sweeps/` | configurations, decks and scripts of the runs outside CI: crossed corners, long sweeps, seeds, the fb dummy patch and the plots |
| `signoff/` | `cptrim.toml` (the specification's rows, with the locked limits), `blocks.toml` (the blocks' own budgets and review runs), `cp_core.toml` (the drawn core), `pending` |
| `tests/` | the logic's Icarus testbenches, known-answer cases for the measurement scripts and the finger merge, and the planted faults |
| `doc/` | the design review table, the design failures met so far, the core's layout and the logic's flow |
