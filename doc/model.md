# Real-number model

`model/cptrim_model.sv` models the analog part of the macro around the search logic. In trim
mode the PFD clocks both sides from ref, and the main pump's charge per overlap pulse is

Q(code) = (Iup(code) - Idn) x T + Qov

where Iup(code) = Ibase + Ihalf + the sum of Ibit[k] over the set bits, T is the effective
overlap and Qov the charge that a pulse carries beyond the currents. In normal mode the overlap
is Tn and a phase error (positive when fb is late) lengthens one pulse:

Q(code, phase) = Iup(code) x (Tn + max(phase, 0)) - Idn x (Tn + max(-phase, 0)) + Qn

In test mode the pin current is Iup(code) - Idn. The replica is the same pump with its half cell
off while it decides, plus its own current and charge offsets. Its node (0.18 pF) is set to vbuf
on each rising edge while prech is high, gains one pulse's charge on each rising edge after
that, and clamps 0.2 V from either rail. The buffer is an offset on cpout, and the comparator
latches the sign of rep - vbuf beyond its own offset on the strobe, so the buffer's offset
cancels.

## Parameters from the corner

The `model` bench (`model/bench.tcl`) takes the parameters from two block runs at the corner,
on the corner's models and the sign-off's netlists: the drawn core's merged extraction, with
the PFD and the bias as schematics.

| deck | circuit | gives |
|---|---|---|
| `benches/model_dc.sp` | bias and core, main pump in test mode at 0.9 V, 600 ns a hold | Ibase (code 0, half cell off), Ihalf, each Ibit[k] from the hold that turns bit k on (codes 0, 1, 3, 7, 15, 31, 63), Idn (code 63 with the up current steered to the dump, held 2.6 us) |
| `benches/model.sp` | PFD, bias and core in trim mode with in-phase clocks | T and Qov from the charge a cycle at codes 0 and 63, then the charge at the compared codes |

Each hold of the current deck must move by 20 nA (0.1 % of nominal) or less over its last
200 ns, or the bench fails. T is the slope of the pumped charge from code 0 to code 63 against the current that the
bits add, and Qov is what remains at code 0. In the pumped deck each code is held for 300 ns
with the clocks stopped, because a code step of the drawn core settles over hundreds of ns, and
then pumps two pulses, of which the second is read. The model (`model/tb_model.sv` in Icarus)
gives the charge at codes 4, 11, 18, 25, 32, 39, 46, 53 and 60. The bench prints the worst
difference from the transistor charge as `error_pct`, in % of 20 uA x T, with the parameters
beside it (`bit5_ua`, `overlap_ns`, `overlap_charge_fc` and the others).

You run it with `make model CORNER=tt`. The fit and the error are in `model/model.tcl`, with
known-answer cases in `tests/cases/model_*.txt` and a check of the model's own equations
(`make test-model`).

## Results

Each figure below comes from one `signoff sim signoff/cptrim.toml model --corner CORNER` on the
commit that added this page, with the drawn core's merged extraction and the PFD and bias as
schematics.

| corner | error_pct | T (ns) | Qov (fC) | Ibit[5] (uA) | Idn (uA) | CPU |
|---|---|---|---|---|---|---|
| tt | 0.136 | 2.047 | 1.41 | 3.193 | 20.10 | 108 s |
| ss_cold | 0.165 | 2.036 | 1.35 | 3.238 | 20.11 | 176 s |
| ff_hot | 0.095 | 2.171 | 1.47 | 3.196 | 20.12 | 169 s |

The limit is 0.3 %. The error scatters from code to code by about 0.1 % at trtol 3 (the
largest at tt is at code 53), and Qov is the pump's switching charge of 1.3 to 1.5 fC a pulse.

## Planted faults

| fault | patch | caught by | figures at tt |
|---|---|---|---|
| trim_msb | `tests/faults/trim_msb.patch`: the MSB built of 16 units in the schematic and in the drawn core, rebuilt by `make layout extracted` | `step_min` | step_min -7.49 %, and the model's bit5_ua moves from 3.193 to 1.595 uA while its error stays at 0.079 % |
| logic_sense | `tests/faults/logic_sense.patch`: bit 2 kept on the wrong comparator sense | `logic_bench` | 553 failures in 721 trims |

The figures come from `signoff sim` runs of the `codesweep`, `model` and `logic` benches in a
patched copy of the commit that added this page, on the extracted core. The model follows the
16-unit MSB, because its weights come from the same netlist, so the model's row cannot catch
this fault and the code sweep's step row does.

## Logic bench

`tests/rtl/tb_logic.sv` runs `rtl/cptrim_ctrl.sv` around the model in 721 trims: the main
pump's mismatch at mid-code from -18 to +18 % in steps of 0.1 %, and both sides of every
half-step boundary (and the boundary itself), with the comparator offset, the buffer offset and
Qov of either sign. Each trim must land within one code of the code with the smallest residual,
and done must rise within 160 reference cycles of trim_en. It prints `failures`, which the
`logic_bench` row judges, through `tclsh tests/rtl/run.tcl -figures tb_logic`. With `-figures`
the runner passes a testbench that finishes and leaves the verdict to its figures, so a logic
fault shows as failures rather than as a crashed bench.
