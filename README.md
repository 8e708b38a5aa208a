# saa_cptrim_macro

A trimmed charge pump for the clock PLL of a SKY130 processor. The main pump is a 20 uA cascoded
current-steering pump whose up current has a 6-bit binary trim. In production a replica pump,
a unity-gain buffer, a comparator and a successive-approximation search set the trim code so
that the up/down mismatch is 1 % or less. Every block is a transistor-level SPICE subcircuit on
the sky130A devices nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1; the search logic is
SystemVerilog.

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
   cp_bias: 10 uA reference -> vbp vbpc vbn vbnc, dump dividers, block currents
```

## Results

The sign-off tool `signoff` is a tool that this project needs: it is installed on the build
machine, and `make test` runs it on each configuration in `signoff/`. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on the list in
`signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| residual \|Iup-Idn\| after trim at 0.9 V, read once settled in test mode | <= 1.0 % | 0.18 % | 0.20 % | 0.62 % | macro |
| residual under mismatch, mean + 3 sigma (16 seeds) | <= 1.5 % | 4.02 % | | | macro, samples |
| residual, stretch | <= 0.5 % | 0.18 % | | | macro |
| mismatch 0.50 to 1.05 V at 1.62 V, worst of -20 and 110 C | <= 2 % | 0.82 % | 0.81 % | 0.83 % | compliance |
| each current 0.50 to 1.05 V against 0.9 V | within 5 % | 0.13 % | 0.23 % | 0.11 % | compliance |
| mismatch 0.40 to 1.20 V, stretch | <= 2 % | 1.65 % | 2.16 % | 1.35 % | compliance |
| current 0.40 to 1.20 V, stretch | within 5 % | 1.37 % | 1.85 % | 1.03 % | compliance |
| smallest trim step | >= 0.4 % | 0.496 % | 0.415 % | 0.499 % | codesweep |
| largest trim step | <= 0.6 % | 0.498 % | 0.471 % | 0.499 % | codesweep |
| trim reach from mid-code | >= 12 % | 15.4 % | 13.3 % | 15.5 % | codesweep |
| untrimmed \|Iup-Idn\| at code 32, reported | | 1.80 % | 1.12 % | 1.87 % | codesweep |
| trim_en to done | <= 160 cycles | 135.3 | 135.3 | 135.3 | macro |
| trimmed code against the best code of a settled sweep of the same pump | within 1 | 0 (28 / 28) | 1 (29 / 30) | 1 (27 / 28) | macro |
| charge against phase error, deviation from a line | <= 3 % | 3.23 % | 2.68 % | 3.83 % | linearity |
| supply current, normal mode (with 20 uA for the logic) | <= 200 uA | 178 uA | | | macro |
| supply current, trim (with 20 uA for the logic) | <= 450 uA | 294 uA | | | macro |
| buffer phase margin, worse of two loads | >= 60 deg | 85.9 deg | 98.3 deg | 73.7 deg | buffer |
| model against transistors | <= 0.3 % | not built | | | |
| logic bench failures | 0 | not built | | | |
| outputs unknown after reset (Icarus) | 0 | 0 | | | reset |
| flow violations, setup and hold slack, worst of slow and fast with a 5 % derate | 0, >= 0, >= 0 | 0, 0.363 ns, 0.182 ns | | | flow |

Every figure above is from the schematic, except the flow row, which comes from the routed
search logic (`doc/logic_flow.md`) and from `signoff sim signoff/cptrim.toml flow` on the commit
that added the flow. The pump core is drawn (`doc/cp_core_layout.md`) and
has its own configuration, `signoff/cp_core.toml`, but `signoff/cptrim.toml` does not simulate its
layout yet. All the figures above come from one
`make test` on a clean clone of the commit "Macro bench reads the residual at the pump pin, not
through the loop filter" (2026-12-21), whose `signoff run signoff/cptrim.toml` ran the bench
named in the last column at each corner; `signoff sim signoff/cptrim.toml BENCH --corner CORNER`
reruns one of them. Rows that are missed or not built are in `signoff/pending` with their
reasons. The blocks' own budgets and the review's covering runs
are rows of `signoff/blocks.toml`, and `doc/design_review.rst` gives their figures.

## Commands

| command | what it does |
|---|---|
| `make sim CORNER=tt` | runs the whole macro at tt, ss or ff in ngspice from reset through trim to locked pumping, and prints the trim sequence and the code as it runs |
| `make layout` | draws the pump core with Magic from `layout/cp_core.tcl` into `build/layout/cp_core.gds` |
| `make extracted` | extracts the core with `signoff extract` and merges its parallel fingers into `build/extracted/cp_core_merged.spice`, the netlist that the core's configuration simulates |
| `make test-merge` | runs the finger merge against known answers and inputs that must fail |
| `make flow` | takes the search logic through the stock OpenROAD flow on sky130hd in `build/flow`, times it at the slow and fast corners and estimates its supply current |
| `make test-flow` | runs the flow's report reader against known answers and reports that must fail |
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
minutes of each configuration's `signoff run` and of the whole run at its end.

The table gives one run of each bench at tt, timed with `/usr/bin/time signoff sim CONFIG BENCH
--corner tt --samples 0` on an 8-core machine that other jobs shared (2026-12-21), and the runs
that a CI makes of it. Two such runs of the macro took 5.8 and 7.2 CPU minutes, so a figure can
move by a fifth with the machine's load.

| bench | configuration | runs in a CI | CPU minutes a run | CPU minutes in a CI |
|---|---|---|---|---|
| macro | cptrim | 19: 3 corners and 16 samples | 5.8 | 110 |
| linearity | cptrim | 3 | 3.8 | 11.5 |
| charge | blocks | 3 | 3.3 | 10.0 |
| comparator | blocks | 3 | 1.2 | 3.6 |
| compliance | cptrim | 3, each at -20 and 110 C | 1.1 | 3.2 |
| codesweep | cptrim | 19: 3 corners and 16 samples | 0.14 | 2.7 |
| forced | blocks | 3 | 0.72 | 2.1 |
| pfd | blocks | 3 | 0.67 | 2.0 |
| precharge | blocks | 3 | 0.17 | 0.5 |
| buffer | cptrim | 6: 3 corners and the fault miller_tenth | 0.05 | 0.3 |
| reset | cptrim | 1 | 0.02 | 0.02 |
| total | | | | 146 |

This sum of single runs is a floor. When eight runs share the machine, each takes more CPU
time than it does alone: the macro's 17 runs at tt (the corner and its 16 samples) took
139 CPU minutes together, 8.2 a run. At that rate the whole CI would take about 210 CPU
minutes.

The macro run took 14.5 CPU minutes at tt before the present bench. The steps below were each
timed at tt and checked against the same run at ten times tighter tolerances (reltol 1e-4,
abstol 1e-13, vntol 1e-7, chgtol 1e-15, 25 ps largest step, trtol 1), which took 61 CPU
minutes. They ran side by side with other jobs, so compare their Newton iterations rather than
their minutes. Until the last row the residual is read 450 ns into test mode.

| step | iterations | CPU minutes | trimmed code | supply, trim and normal | residual |
|---|---|---|---|---|---|
| first bench, with the second core | 168,658 | 14.5 | 28 | 294.0, 177.0 uA | 0.87 %, read 190 ns into test mode |
| second core taken out | 167,192 | 11.1 | 28 | 294.0, 177.0 uA | 0.87 % |
| present deck: 216 clocked cycles, test mode with the clocks stopped, code sweep | 202,847 | 12.3 | 28 | 294.0, 177.9 uA | 0.129 % |
| KLU solver | 203,097 | 9.5 | 28 | 294.0, 177.9 uA | 0.129 % |
| xtrtol 2 until done, 7 after it | 158,665 | 7.5 | 28 | 294.4, 178.2 uA | 0.128 % |
| ten times tighter | 1,023,567 | 61 | 28 | 293.4, 177.6 uA | 0.129 % |
| residual read once settled, 1350 ns into test mode | 165,994 | 6.8 | 28 | 294.4, 178.2 uA | 0.179 % |

The present deck is longer than the first bench's because it runs the plan's 210 cycles for the
rebuilt logic, whose done comes about 151 cycles after trim_en. A larger step limit (1 ns) and
Gear integration each added iterations, and xtrtol 3 or more moved the trimmed code
(doc/failures.md). The deck saves only the nodes that its figures read: saving every node took
the same iterations and twice the memory (1.2 GB).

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
