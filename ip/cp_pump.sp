* Cascoded current-steering charge pump

.subckt cp_pump vdd vss vbp vbpc vbn vbnc upb up dn dnb half code0 code1 code2 code3 code4 code5 out dump

* up source: unit 0.5/10 at 0.1 uA (gm/Id near 8), 168 fixed units are 84 % of 20 uA
xpfix vdd vbp fix vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 m=168 mult=168 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fixed units reach sp through an always-on copy of the bit switches
xsfix fix vss sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=168 mult=168 ad=0.122 as=0.122 pd=1.42 ps=1.42

* trim bits: 2^k units each, same gate and length as the fixed source, so a step is 0.5 % by ratio
xpb0 vdd vbp bit0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb1 vdd vbp bit1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb2 vdd vbp bit2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb3 vdd vbp bit3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb4 vdd vbp bit4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb5 vdd vbp bit5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 m=32 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58

* half cell: two units in series, 0.25 %
xph1 vdd vbp halfmid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xph2 halfmid vbp bith vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* switching-charge cell: 3.5 units that go with the half cell, always on in the main and off in the
* replica while it decides, so the replica reads 0.35 uA less and cancels the +0.8 fC that the
* switch and cascode edges add to each 2 ns pulse
xpc1 vdd vbp bitc vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpc2 vdd vbp compmid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpc3 compmid vbp bitc vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit drivers: one inverter a bit, its output drives both steering switches
xib0p codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xib0n codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xib1p codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xib1n codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xib2p codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xib2n codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xib3p codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xib3n codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xib4p codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xib4n codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xib5p codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xib5n codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xihp halfb half vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xihn halfb half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit steering: on to the source node, off to boff, which a cascode holds near the source node's
* voltage, so a code change swings no drain and kicks nothing onto vbp.
* One 0.42/0.15 switch a unit, so every unit sees the same drop.
xsb0p bit0 codeb0 sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb0o bit0 code0 boff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb1p bit1 codeb1 sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb1o bit1 code1 boff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb2p bit2 codeb2 sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb2o bit2 code2 boff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb3p bit3 codeb3 sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb3o bit3 code3 boff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb4p bit4 codeb4 sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb4o bit4 code4 boff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb5p bit5 codeb5 sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb5o bit5 code5 boff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xscp bitc halfb sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsco bitc half boff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshp bith halfb sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsho bith half boff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* off bits' sink: the up cascode at a third of its density, for the 3 uA of mid-code
xcoff vss vbpc boff vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* up steering pair: near the rail, 2/0.15 drops under 10 mV at 20 uA
xsuo sp upb upo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsud sp up upd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedthrough dummies: half-size and shorted, on the complementary gate signal,
* so a switch edge leaves no charge on the cascode's source node
xduo upo up upo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdud upd upb upd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddo dno dnb dno vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xddd dnd dn dnd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* up cascodes: 10/0.5, small because the off node's swing is charge that reaches out
xcuo out vbpc upo vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcud dump vbpc upd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* down cascodes: 14/1, sized so their switching charge balances the up side's at 2 ns
xcdo out vbnc dno vss sky130_fd_pr__nfet_01v8 w=14 l=1 m=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcdd dump vbnc dnd vss sky130_fd_pr__nfet_01v8 w=14 l=1 m=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* down steering pair
xsdo dno dn sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdd dnd dnb sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* down sink: 800 um2 at gm/Id near 12, so its Vdsat stays under 0.2 V hot
xnsink sn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source node held by 3.9 pF: its droop when a path turns on is charge that the out path never gets back
xcsp vdd sp sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* wire estimate: source and sink nodes span the unit array
cwsp sp vss 20f
cwsn sn vss 10f
cwout out vss 5f
cwdump dump vss 5f

.ends cp_pump
