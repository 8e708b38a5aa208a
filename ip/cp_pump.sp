* Cascoded current-steering charge pump

.subckt cp_pump vdd vss vbp vbpc vbn vbnc ibn enf en upb up dn dnb half code0 code1 code2 code3 code4 code5 out dump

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

* bit steering: on to sp, off to boff, which a cascode holds near sp, so a code change swings
* no drain and kicks nothing onto vbp. One 0.42/0.15 switch a unit, so every unit sees the same drop.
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
xshp bith halfb sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsho bith half boff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* off bits' sink: the up cascode's density at mid-code (3.1 uA), so boff sits within about 10 mV
* of sp near the trimmed code and a code step barely moves the bits' drains and their wiring
xcoff boffd vbpc boff vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoffen boffd en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park: while off, the source and sink nodes are pulled to their rails at once. The channel
* charge of the sources then leaves within a few ns, as fast as it returns at start, so a main
* pump that parks while the replica starts cancels the replica's kick on vbp and vbn.
xpksp sp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkbo boff en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnksn sn enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* up cascode: its drain sw_up never moves, because the dump sits at out's voltage
xcu sw_up vbpc sp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* down sink: 800 um2 at gm/Id near 12, so its Vdsat stays under 0.2 V hot
xnsink sn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* down cascode
xcd sw_dn vbnc sn vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* steering pairs: NMOS at out's voltage, 2/0.15 drops 16 mV at 20 uA with the boosted gate at ss_cold
xsuo sw_up gup_out out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsud sw_up gup_dump dump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdo out gdn_out sw_dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdd dump gdn_dump sw_dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-size dummies on the opposite gate, so each switch's channel charge is taken back on out and dump
xduo out gup_dump out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdud dump gup_out dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddo out gdn_dump out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddd dump gdn_out dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate bootstraps: each gate sits at the dump's voltage when off and is lifted by about 0.8 vdd
* through 60 fF when its PFD line rises; the drawn gate node carries about 20 fF of devices and
* wiring. The cross-coupled restore pair puts the off gate of each
* pair back at the dump every edge. L 0.5 keeps their leakage under 20 pA at 110 C.
xcbuo gup_out up sky130_fd_pr__cap_mim_m3_1 w=3.9 l=7.8
xcbud gup_dump upb sky130_fd_pr__cap_mim_m3_1 w=3.9 l=7.8
xrbuo gup_out gup_dump dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrbud gup_dump gup_out dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbdo gdn_out dn sky130_fd_pr__cap_mim_m3_1 w=3.9 l=7.8
xcbdd gdn_dump dnb sky130_fd_pr__cap_mim_m3_1 w=3.9 l=7.8
xrbdo gdn_out gdn_dump dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrbdd gdn_dump gdn_out dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate clamps: all four gates at ground while the pump is off, so no switch can leak sw_dn or sw_up to out
xkuo gup_out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkud gup_dump enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdo gdn_out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkdd gdn_dump enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* enable inverters: en runs the pump, enf its dump follower, which starts first
xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xien enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xifp enfb enf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xifn enfb enf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* follower bias: ibn (5 uA) into a diode, opened and grounded while enf is low. The switch is a
* transmission gate: the diode's gate (fbias) sits near 0.8 V cold, where an NMOS alone with its
* gate at vdd passes only 2.4 uA at ss, -20 C, 1.62 V; the PMOS takes its drive from ibn's level.
xfbs ibn enf fbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp ibn enfb fbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbd fbias fbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbg fbias enfb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dump follower: two-stage Miller amplifier in unity gain from out to dump. A second stage is
* needed because the dump carries Iup - Idn (3.2 uA at code 0 or 63): one stage of 100 uS would
* leave 32 mV between dump and out, and the switch nodes would carry that onto out.
* The input is rail to rail over 0.40 to 1.05 V at 1.62 V: at ss, -20 C the NMOS pair needs
* about 0.7 V of gate-source voltage and has no tail headroom below about 0.6 V, and a standard
* PMOS pair needed about 1.2 V, so the PMOS pair is low-threshold and takes over below that.
* Currents below are from operating points of these lines alone at tt, ss_cold and ff_hot.
* NMOS tail: 2.6 to 2.8 uA with the pair on, about half the diode's 5 uA through L 4
xft ftail fbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 16 um2 a side, small for little load on the replica node
xfia fmir dump ftail vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfib fx out ftail vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load, L 2 at W/L 8: it needs about 1.15 V at ss, -20 C, so fmir stays near 0.47 V and
* the NMOS pair stays saturated to 1.05 V (at L 4 the pair left saturation above about 1.0 V)
xfla fmir fmir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xflb fx fmir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS pair for low out: W/L 1/8 takes 0.65 uA from fbias, and the PMOS mirror, 1 to 2 in width,
* gives the tail 0.90 to 0.92 uA (the narrow diode carries more per um); the pair's currents are
* folded into the mirror load by NMOS mirrors, the dump side's into fx and out's side into fmir,
* so both pairs push fx the same way. With the NMOS tail halved the follower draws about 0.5 uA
* more than with one 5 uA NMOS pair; both followers run in trim mode, where the macro reads
* 445.0 uA at tt against 450 uA.
xfpn pbias fbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfpt ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low threshold and W/L 8, 8 um2 a side, so the PMOS tail keeps its headroom at 0.40 V out at
* ss, -20 C (a standard PMOS pair left a 0.5 V step to 0.40 V unsettled after 1 us at tt, -20 C).
* xfpb's gate and its wiring (about 17 fF) load out, which on the replica is its node: the
* mismatch bench weighs that node at 0.33 pF, against 0.30 pF with the NMOS pair alone.
xfpa fna dump ptail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfpb fnb out ptail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfna fna fna vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfnb fnb fnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfma fx fna vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfmb fmir fnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Output stage: a 25 uA sink, which takes a whole 20 uA when only the up current is steered to
* the dump (tm_dn alone, or a long down pulse), and a PMOS of 20 fingers, which sources 45 uA
* when only the down current is (tm_up alone). With 5 fingers fx reached its floor, 0.33 V,
* just over the NMOS pair's 0.30 V tail (1.29 V of gate drive), at 1.05 V out at ss, -20 C, and
* the dump stayed 28 mV below out there.
xfo dump fx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfs dump fbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller capacitor (0.5 pF) and nulling resistor (about 86 kohm), with the 1.5 pF dump: the
* small capacitor keeps the slew and bandwidth that the halved tails would lose (the charge
* bench's 0.5 V points follow a 0.55 V output step within 130 ns), and the long resistor puts
* the zero back near the unity-gain frequency. An AC run of the follower's lines alone on the
* schematic (not a bench: loop broken at both pairs' dump inputs, ideal 5 uA bias) gave 64 to
* 89 deg with none or 20 uA drawn from the dump and 29 to 59 deg with 20 uA into it, where the
* output PMOS carries 5 uA (29 to 35 deg at ff_hot); 67 to 79 dB of loop gain at 1 kHz from 0.5
* to 1.05 V out, at tt, ss_cold, ff_hot, ss at 1.62 V and 110 C, and ff at 1.62 V and -20 C
xfcc fz dump sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xfrz fxr fz vss sky130_fd_pr__res_high_po w=0.69 l=30

* Off, the output stage's gate is held at vdd and the Miller capacitor is emptied onto the dump.
* Started, the capacitor then needs only tens of mV, so the follower settles within a few cycles;
* left charged to vdd it slewed for 350 ns at 5 uA.
xfoff fx enf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfmn fx enf fxr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfmp fx enfb fxr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfzn fz enfb dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfzp fz enf dump vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* dump: 1.5 pF holds it within 15 mV through a lone 20 uA, 1 ns pulse
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* dump tie: while the pump is parked a transmission gate holds the dump at out. The follower
* then settles against it, its output sink fed through the gate, before the pump starts, and the
* switch nodes land on their working voltages at once.
xdtn dump enb out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdtp dump en out vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends cp_pump
