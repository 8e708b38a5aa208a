# Production trim

`scripts/trim_proc.tcl` is the production trim of one part. It releases reset, asserts trim_en,
waits 160 reference cycles, checks that done is high, reads code[5:0], forces that code through
code_frc and code_in, holds tm_up and tm_dn with cpout at 0.9 V and measures the pin current,
which is then Iup - Idn. A part passes when done is high and the residual is 1.0 % of 20 uA or
less. The code is then held over supply and temperature: the held-code row of
`signoff/blocks.toml` (`benches/heldcode.sp`) holds the code that is best at 27 C, 1.8 V and reads
Iup - Idn at 1.62 and 1.98 V, -20 and 110 C, within 0.24 % for tt, ss and ff parts on the drawn
core. You run both targets with `make trim-proc`:

| command | part under test |
|---|---|
| `tclsh scripts/trim_proc.tcl model [MISMATCH_PCT ...]` | `rtl/cptrim_ctrl.sv` around `model/cptrim_model.sv` in Icarus, through the tester `scripts/trim_tester.sv`, which takes the script's commands on its standard input. Each part is one power-up with the given mismatch at mid-code |
| `tclsh scripts/trim_proc.tcl transistors [MACRO_LOG]` | the whole macro in ngspice at tt through `scripts/sim.tcl` (the `make sim` deck, `benches/macro.sp`), or a log of such a run |

The macro deck runs the same sequence on transistors with fixed sources: trim_en rises, the clocks
run for 217 cycles, the code is read from the pins, test mode starts with cpout held at 0.9 V,
and the residual is read once settled. The deck then forces the trimmed code and steps the
forced code towards the zero crossing, reading each one. The transistor target reports that
sequence, so its residual is the one at the trimmed code as the logic holds it, followed by
the forced neighbours.

## Results

Model, `tclsh scripts/trim_proc.tcl model` with the model's nominal unit bits (0.1 uA a code)
and no replica error, on the commit that added the script:

| mismatch at code 32 | code | residual | result |
|---|---|---|---|
| -15.7 % | 63 | -0.200 % | pass |
| -12.0 % | 56 | 0.000 % | pass |
| -6.35 % | 45 | 0.150 % | pass |
| -2.6 % | 37 | -0.100 % | pass |
| -0.125 % | 32 | -0.125 % | pass |
| 0.0 % | 32 | 0.000 % | pass |
| 0.9 % | 30 | -0.100 % | pass |
| 3.1 % | 26 | 0.100 % | pass |
| 4.375 % | 23 | -0.125 % | pass |
| 8.8 % | 14 | -0.200 % | pass |
| 12.0 % | 8 | 0.000 % | pass |
| 15.2 % | 2 | 0.200 % | pass |

Transistors at tt (1.8 V, 27 C), schematic core, one run of `tclsh scripts/sim.tcl tt` on the
same commit (465 s of CPU), read by `tclsh scripts/trim_proc.tcl transistors`:

| step | result |
|---|---|
| trim_en to done | 158.3 cycles (limit 160) |
| trimmed code | 35 |
| residual at code 35 | 1.353 % (limit 1.0 %) |
| forced code 34 | 0.854 % |
| forced code 33 | 0.352 % |
| forced code 32 | -0.148 % |
| best code of the forced sweep | 32, three codes from the trimmed one |

The part fails the trim on transistors. The replica node fell at the trial codes 34 and 35
(bits 1 and 0), where the main pump's up current is already above its sink, so the replica's
charge a pulse sits about 3 codes away from the main pump's own balance at this commit. That
is the replica's switching charge of the open `residual_mismatch` item in `signoff/pending`. The model run has no replica error, so it shows only that the
procedure and the logic land within half a step.
