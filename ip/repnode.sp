* Replica node and bootstrapped precharge switch

.subckt repnode vdd vss rep vbuf prech en_trim

* precharge phases, delayed by 0.3 to 1.8 ns after prech
XI1N precb prech vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P precb prech vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* L 1 for delay
XI2N prechd precb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P prechd precb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N precbd prechd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P precbd prechd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI5N prechdd precbd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI5P prechdd precbd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch bootstrap: the capacitor charges to vdd while prech is low, then sits
* between vbuf and the gate, so Vgs is 0.77 to 0.84 vdd at every corner
* 40 fF against about 9 fF on the gate node
XCB top bot sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XMPT top gate vdd top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* grounds the bottom plate only after the gate is low
XMNB bot precbd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG gate pg top top sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPP pg gate top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice XMPP so that pg falls at the start of precharge
XMNP pg prech bot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Kick pg up as prech falls, so that XMPG opens before the gate is pulled down. Without
* it the top plate followed the gate down and dragged vbuf 20 mV during release.
XCK pg precb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMNI bot gate vbuf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XMNG1 at vdd keeps XMNG2 below vdd while the gate is boosted
XMNG1 gate vdd gmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNG2 gmid precb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Bootstrap the dummy the same way on the opposite phase, so that its gate swings by
* the same vbuf + 0.8 vdd as the switch's and the half-size dummy matches at every
* corner. It turns on after the switch is off, so its charge comes from rep alone
* and its draw on vbuf happens while rep is already isolated.
* 45 fF, a little more than the switch's, for the dummy's gate node
XDCB dtop dbot sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
XDMPT dtop dgate vdd dtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDMNB dbot prechdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDMPG dgate dpg dtop dtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDMPP dpg dgate dtop dtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDMNP dpg precbd dbot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDCK dpg prechdd sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDMNI dbot dgate vbuf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDMNG1 dgate vdd dgmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDMNG2 dgmid prechdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch and dummy
* two minimum fingers, 3 kohm at ss, 0.6 ns with the replica node
XMS rep gate vbuf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one finger with both ends on rep, half the switch's channel and overlap
XMD rep dgate rep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold capacitor, 0.125 pF
XCR rep vss sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* tie-off while trim is off
XI4N ent_b en_trim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4P ent_b en_trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked long devices, 8 pA at 110 C while off
XMT1 rep ent_b tmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2 tmid ent_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load
C1 rep vss 5f
C2 vbuf vss 5f

.ends repnode
