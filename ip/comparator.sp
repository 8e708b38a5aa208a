* Preamplified StrongARM comparator

.subckt comparator vdd vss inp inn strobe ibn en cmp

* enable inverter, PMOS at L 0.25 against leakage
XI0N enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias from ibn, opened and grounded while en is low
XMB1 ibn en nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 uA reference at 1.25 uA/um, the unit of both tails
XMB2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first stage, gain about 7
* one unit (5 uA), still saturated at 0.8 V input at ss and -20 C
XMT1 t1 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 um2 a side for 1.2 mV pair sigma. Give mult with m, or the kit's mismatch model
* takes the area of one finger.
XM1 dm inp t1 vss sky130_fd_pr__nfet_01v8 w=4 l=1.25 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 dp inn t1 vss sky130_fd_pr__nfet_01v8 w=4 l=1.25 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascodes at vdd remove the Miller part of the input capacitance and stop kickback
XM1C am vdd dm vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2C ap vdd dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 140 kohm, 0.35 V drop at 2.5 uA
XR1 vdd am vss sky130_fd_pr__res_high_po w=0.35 l=150
XR2 vdd ap vss sky130_fd_pr__res_high_po w=0.35 l=150

* second stage, gain about 9
XMT2 t2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8 um2 a side, its offset divided by the first stage's gain
XM3 cm ap t2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 cp am t2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascodes keep the latch's kick off the first stage
XM3C bm vdd cm vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4C bp vdd cp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 200 kohm, 0.5 V drop lowers the latch's input overdrive
XR3 vdd bm vss sky130_fd_pr__res_high_po w=0.35 l=214
XR4 vdd bp vss sky130_fd_pr__res_high_po w=0.35 l=214

* Logic PMOS (clock, buffers, latch, driver) are at L 0.25. At L 0.15 they leaked
* 0.7 uA with en low at ff and 110 C.

* latch clock, strobe gated by en
XG1N ckb strobe g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG2N g1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG1P ckb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG2P ckb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the tail and four reset gates, about 15 fF
XG3N ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XG3P ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.25 ad=1.949 as=1.949 pd=14.02 ps=14.02

* StrongARM latch
XMT3 t3 ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, 6 mV sigma at the latch is 0.1 mV at inp
XM5 xm bp t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 xp bm t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled pairs at L 0.3 rather than minimum for matching
XM7 om op xm vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 op om xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 om op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 op om vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11 om ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM12 op ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM13 xm ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM14 xp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Buffer both latch outputs alike. Loading them directly with the set-reset latch gave
* a state-dependent imbalance worth 1 mV of hysteresis at the input.
XD1N omb om vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1P omb om vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XD2N opb op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P opb op vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XD3N sb omb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3P sb omb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD4N rb opb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4P rb opb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Hold the set-reset latch reset while en is low, so cmp starts at 0 after any
* operating point. q = nand(sb, qb), qb = nand(rb, q, en)
XL1N q sb l1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL2N l1a qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL1P q sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL2P q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL4N qb rb l4a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL5N l4a q l4b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL6N l4b en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL4P qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL5P qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL6P qb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output driver
XO1N cmp qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO1P cmp qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* wire load
C1 am vss 2f
C2 ap vss 2f
C3 bm vss 2f
C4 bp vss 2f
C5 ck vss 3f

.ends comparator
