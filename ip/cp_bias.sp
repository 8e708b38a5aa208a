* Pump bias

.subckt cp_bias vdd vss ibias vbp vbpc vbn vbnc ibn_m ibn_r ibn_buf ibn_cmp ibn_dly

* reference: the sink's 4/10 unit, m=10 against each sink's 20, so a pump sinks 2 x ibias
* Wide-swing diode: the gate is taken above the cascode, so nref sits where the sinks' drains do.
* As in the pump, the sink feeds its cascode directly; the steering sits at the cascode's drain.
xnref nref ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrefc ibias vbnc nref vss sky130_fd_pr__nfet_01v8 w=7 l=1 m=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 1 kohm separates the port and adds little to the line's settling
xrn ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=0.6

* up reference: 100 units at 10 uA, half a pump's 200, with the same wide-swing cascode
xnleg nleg vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlegc pdio vbnc nleg vss sky130_fd_pr__nfet_01v8 w=7 l=1 m=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Each unit sees a pump unit's drops: unit, its always-on unit switch, then the cascode at half
* the pump's width for half its current. The pump has no switch between its units and cascode.
xpref prefu pdio vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=10 m=100 mult=100 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprefu prefu vss pref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=100 mult=100 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprefc pdio vbpc pref vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrp pdio vbp vss sky130_fd_pr__res_high_po w=0.35 l=0.6

* auxiliary line from vbn, so the switched block currents never touch vbp
xnaux vbpa vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpaux vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* block currents, 5 uA each; a block that powers down opens its own end
xpfm ibn_m vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfr ibn_r vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbuf ibn_buf vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcmp ibn_cmp vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdly ibn_dly vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink cascode bias: 1 uA into a long diode, vbnc = Vgs(cascode) + Vdsat(sink) + 50 mV
xpvbnc vbnc vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnvbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* source cascode bias: 4 uA through a stack on vbpc, vdd - vbpc = Vsg(cascode) + Vdsat(source) + margin
* The lower device copies the cascode's length and density; the top one runs in triode and sets the margin.
xnvbpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpvbpt pcs vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpvbpc vbpc vbpc pcs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* line decoupling: about 1.8 pF a line, to the rail that its gates are referred to
xcdvbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvbpc vdd vbpc sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdvbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwvbp vbp vss 20f
cwvbn vbn vss 20f

.ends cp_bias
