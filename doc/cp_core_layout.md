# cp_core layout

The drawn core holds both pumps of `ip/cp_core.sp`, the main pump (`xmain`) and its replica
(`xrep`), in one Magic cell. `layout/cp_core.tcl` draws it: every device comes from the kit's
own generators (`sky130::*_defaults`, `*_convert` and `*_draw` in `sky130A.tcl`), and the
script places and routes them. You build it with `make layout`, which writes
`build/layout/cp_core.gds` and the `.mag` cells beside it. Nothing of the layout is committed
but the script and `doc/cp_core_layout.png`, which `scripts/layout_png.py` draws from the GDS.

![cp_core](cp_core_layout.png)

## Placement

The core is symmetric about its vertical centre line. The matched arrays sit in the middle,
shared by both pumps, and each pump's other devices stand in a column on its own side: the main
pump on the left and the replica on the right, as mirror images.

**Up source.** The 466 unit fingers (0.5/10 PMOS) form one array of 6 rows by 78 columns, turned
so that the gate length runs up the row. The gates of a row join into one poly sheet, contacted
to vbp at both row ends. Main and replica alternate ABBA along a row and BAAB in the next, and
mirrored rows face each other at their sources (which share a vdd strap over an n-tap strip)
and at their drains. The pattern is the same under a half turn about the array's centre, and
every group of units fills pairs of slots that a half turn exchanges, so each group of each
pump (the 168 fixed units and the bits of 4 to 32 units) has its centroid at the centre. Bit 1
and the two half-cell units lie in pairs beside the centre. The main's single bit-0 unit lies
next to the centre and the replica's in the slot that a half turn gives it, so the two bit-0
units share the centre between them. The two slots left over, both in the replica's pattern,
are at two row ends and hold poly only. Each row end carries two dummy fingers on their own
poly tied to vdd, and an n-tap ring closes the array.

The bit, half-cell and fixed-unit nodes run as m2 tracks over the gates, one track per net and
row, with an m1 stub from each unit's drain. vdd-tied m1 strips between the columns shield the
gate sheet from the tracks. The tracks end on m4 risers beside the array.

**Down source.** The 40 sink fingers (4/10 NMOS) stand in 5 rows of 10 fingers. A row holds
four pairs of fingers that share a drain, ordered main, replica, replica, main (the next row
starts with the replica), with a dummy finger at each end whose gate sits on vss. Every row is
symmetric about the core's centre line, so both sinks have their centroid there. A p-tap ring
surrounds the sink rows.

**Pump columns.** Each column holds the rows of one pump. From the bottom they are:

- the PMOS row with the up cascode, the park switches and the bit inverters' PMOS, and over it,
  sharing its routing channel, the up steering pair with its dummies, bootstrap capacitors,
  restore pair and clamps
- the down cascode with its steering pair, dummies, bootstrap capacitors, restore pair and clamps;
  the two down switches stand side by side after the cascode, so that each gate pin lies beside
  a stub of the switch node and both gates couple about equally onto it (1.3 and 1.8 fF)
- the NMOS bit inverters and enables
- the follower's two NMOS rows (its bias, NMOS input pair, tail and output sink; the PMOS
  pair's tail bias and its folding mirrors) and two PMOS rows (the mirror load with the
  low-threshold PMOS input pair and its tail; the output PMOS with the enable switches), and the
  nulling resistor
- four rows of unit switches (0.42/0.15 PMOS, one per unit, drawn as one multi-finger device for
  each bit and switch)

The pump's 1.5 pF dump capacitor and 0.5 pF Miller capacitor stand above the unit array in the
pump's own half, the Miller capacitor over the dump capacitor, and their terminals drop on m4
beside the dump capacitor into the channel of the follower's PMOS row. Every MOS row has well or
substrate taps at both ends and every 12 um, joined by a tie strip under the row. The 2/0.15
steering switches and their half-size dummies are single fingers. The up cascode (10/0.5) and
the down cascode (14/1) are drawn as four parallel fingers each.

**Routing.** Device pins rise on m2 to m3 tracks in the channel over each row, and nets that
leave a row run on m4 verticals. The channel under the unit array carries the nets common to
both pumps from one column to the other. Its bias lines (vbn, vbnc, vbpc, vbp) lie between
supply tracks, away from the code lines.

## Sizes

Every drawn size comes from the device table at the top of `layout/cp_core.tcl`, which repeats
the schematic's W, L and m for each instance. A change in `ip/cp_pump.sp` is one edit there,
followed by `make layout` and a new LVS run. The unit array checks that its slots hold exactly
the schematic's units.

## Extraction and the simulated netlist

`signoff extract` writes one device per finger: 1,360 devices for the core (1,184 PMOS, 8
low-threshold PMOS, 154 NMOS, 12 MIM capacitors, 2 resistors, with 34 shorted dummies among
them), and a bench
on it runs about eight times slower than on the schematic's count. `make extracted` therefore
runs the extraction and then `scripts/merge_extracted.tcl`, which merges
parallel fingers of equal model, W and L on the same nets into one device with m and mult equal
to their count and keeps every wiring capacitor. The result,
`build/extracted/cp_core_merged.spice`, has 202 devices, and `signoff/cp_core.toml` signs off on
it through its `extracted` key. The kit draws mismatch from mult, so a merged device has the
spread of its fingers together. On an earlier layout, on the core's code-step bench at typical both netlists gave a
smallest step of 0.4891 %, the merged one in 72 s of CPU and Magic's in 573 s; that comparison
has not been rerun.

`make test-merge` runs the merge against a made-up netlist with a known answer, two of whose
junction figures carry scale suffixes, and against a garbled, a truncated and a missing input
and one with an unknown suffix, which must fail.

## Figures

From the layout as `make layout` draws it on the commit "Dump follower: tails halved ...",
extracted by `signoff extract` and merged by `make extracted`. A net's capacitance is the
sum of the merged netlist's wiring capacitors on it (devices' own capacitances not included);
the outline is the GDS's bounding box, and the area is signoff's drc figure (cp_core.area_um2).

| figure | value |
|---|---|
| outline | 184 x 225 um (41,382 um2 as signoff measures it) |
| devices | 1,360 fingers, 202 after merging |
| wiring capacitance, whole core | 5,370 fF |
| out_m, out_r | 53.6 fF each |
| switch nodes sw_up, sw_dn (each pump) | 13.5 fF, 14.2 fF |
| bootstrapped gates gup_out, gup_dump, gdn_out, gdn_dump | 16.1, 14.3, 21.2, 22.5 fF |
| source node sp, sink node sn | 207 fF, 117 fF |
| bit nodes, bit 0 to bit 5 | 37 to 186 fF |
| Miller node fz | 51 fF (beside its 0.5 pF MIM) |
| dump | 227 fF (beside its 1.5 pF MIM) |
| follower's first-stage nodes fx, fmir | 39.9, 29.7 fF |

The plan allows 15 fF on each switch node in all, and the wiring alone takes 13.5 to 14.2 fF.
The bootstrapped gates carry about half their 30 fF bootstrap capacitors in wiring, which lowers
the gate lift. The follower's PMOS input pair added 17.1 fF of wiring to out_m and out_r (36.5 fF
before), besides its gates.

## Sign-off

`signoff run signoff/cp_core.toml` runs the kit's DRC decks and Magic's full rules, LVS against
`ip/cp_core.sp`, the check of the merged netlist, and the core's own row: the smallest code step
of the main pump at 0.9 V, at least 0.4 %, from `benches/core_steps.sp` at every corner. The
bench includes `ip/cp_bias.sp` itself, holds the main pump in test mode and holds each code for
1 us, because a code step on the drawn core settles over several hundred ns (see
`doc/failures.md`). One run took 75 s wall and 208 s of CPU on a quiet machine, with the three
corners side by side, and 127 s wall and 285 s of CPU beside other simulations.

| check | result |
|---|---|
| DRC, kit deck and Magic | no errors |
| LVS | refused: the schematic still holds the pump's estimated wire loads (`cw*` in `ip/cp_pump.sp`), which are ideal capacitors |
| merged netlist (pex) | matches, and holds all of Magic's capacitance |
| smallest code step | 0.489 % at tt, 0.497 % at ss_cold, 0.499 % at ff_hot |
| planted fault `replica_finger` | can't be caught while LVS is refused |

`signoff extract` matches the layout to the same schematic, and with the twelve wire-load
capacitors removed from a copy of the schematic, LVS passes and the planted fault (one replica
MSB finger left without its drain stub) fails it, as it must.
