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
| residual \|Iup-Idn\| after trim at 0.9 V, at the pump pin | <= 1.0 % | 0.87 % | 1.02 % | 1.38 % | macro |
| residual under mismatch, mean + 3 sigma (16 seeds) | <= 1.5 % | 3.83 % | | | macro, samples |
| residual, stretch | <= 0.5 % | 0.87 % | | | macro |
| mismatch 0.50 to 1.05 V at 1.62 V, worst of -20 and 110 C | <= 2 % | 0.82 % | 0.81 % | 0.83 % | compliance |
| each current 0.50 to 1.05 V against 0.9 V | within 5 % | 0.13 % | 0.23 % | 0.11 % | compliance |
| mismatch 0.40 to 1.20 V, stretch | <= 2 % | 1.65 % | 2.16 % | 1.35 % | compliance |
| current 0.40 to 1.20 V, stretch | within 5 % | 1.37 % | 1.85 % | 1.03 % | compliance |
| smallest trim step | >= 0.4 % | 0.496 % | 0.415 % | 0.499 % | codesweep |
| largest trim step | <= 0.6 % | 0.498 % | 0.471 % | 0.499 % | codesweep |
| trim reach from mid-code | >= 12 % | 15.4 % | 13.3 % | 15.5 % | codesweep |
| untrimmed \|Iup-Idn\| at code 32, reported | | 1.80 % | 1.12 % | 1.87 % | codesweep |
| trim_en to done | <= 160 cycles | 135.3 | 135.3 | 135.3 | macro |
| trimmed code against the DC best code | within 1 | 1 (28 / 29) | 1 (29 / 30) | 2 (27 / 29) | macro |
| charge against phase error, deviation from a line | <= 3 % | 3.23 % | 2.68 % | 3.83 % | linearity |
| supply current, normal mode (with 20 uA for the logic) | <= 200 uA | 177 uA | | | macro |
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

`make test` needs ngspice 45 with its Icarus co-simulation library, Icarus Verilog, tclsh, Magic,
`signoff` and the sky130A PDK under `$PDK_ROOT`. `scripts/layout_png.py`, which draws
`doc/cp_core_layout.png`, needs a Python with the klayout module (`$PYTHON_EXE`). `.ci/run` checks for them and calls
`make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one block a file: pfd, cp_bias, cp_pump, cp_core, repnode, buffer, comparator, the logic's mixed-signal wrapper ctrl, and the top cptrim |
| `layout/` | the Magic script that draws the pump core |
| `rtl/` | the search logic and its one-vector wrapper for ngspice's d_cosim |
| `flow/` | the OpenROAD flow script for the search logic, its flow configuration and its timing constraints |
| `benches/` | plain ngspice decks, one per bench, with their measurement scripts in `benches/measure/` and shared instance lists in `benches/fixture/` |
| `scripts/` | the macro run, the finger merge of the extracted core, and the layout picture |
| `signoff/` | `cptrim.toml` (the specification's rows, with the locked limits), `blocks.toml` (the blocks' own budgets and review runs), `cp_core.toml` (the drawn core), `pending` |
| `tests/` | the logic's Icarus testbenches, known-answer cases for the measurement scripts and the finger merge, and the planted faults |
| `doc/` | the design review table, the design failures met so far, the core's layout and the logic's flow |
