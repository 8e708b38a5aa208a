* Unity-gain Miller buffer

.subckt buffer vdd vss in out ibn en

* enable inverter
XMI1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias from ibn, opened and grounded while en is low
XMB1 ibn en nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 uA reference at 1.25 uA/um, the unit of the tail and the sink
XMB2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input stage
* four units (20 uA), saturated with 0.14 V left at 0.8 V input, ss and -20 C
XMT tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.25 uA/um for the lowest Vgs, offset cancelled at the comparator
XM1 o1 in tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 d2 out tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* mirror load at L 0.25, since a long PMOS needs 1.1 V of Vsg at ss
XM3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 o1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
* three times the load at its density (30 uA), so no systematic offset
XM6 out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=15 mult=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* six units (30 uA)
XM7 out nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation
* 5 kohm puts the zero in the left half-plane near the output pole
XRZ o1 nz vss sky130_fd_pr__res_high_po w=0.69 l=9.5
* 0.52 pF for 55 to 80 MHz of gain-bandwidth
XCC nz out sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Park o1 and out at vdd while en is low. The Miller capacitor then holds little
* charge, and the buffer settles to 1 mV within 55 ns of en.
XM5 o1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load
C1 o1 vss 2f
C2 tail vss 2f

.ends buffer
