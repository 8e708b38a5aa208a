* Made-up extraction: three parallel fingers, one turned round, beside fingers that must stay apart;
* two junction figures carry scale suffixes (4 and 5), as Magic writes a long perimeter
.subckt cell a b c vdd vss
X0 a b c vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=10
X1 c b a vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=3 as=0.4 ps=0.004k w=0.5 l=10
X2 a b c vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=5000m as=0.6 ps=6 w=0.5 l=10
X3 a b c vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=10
X4 a vss c vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=10
X5 c a vss sky130_fd_pr__res_high_po_0p69 l=15
X6 a c vss sky130_fd_pr__res_high_po_0p69 l=15
X7 a b sky130_fd_pr__cap_mim_m3_1 l=3.9 w=3.9
X8 b a sky130_fd_pr__cap_mim_m3_1 l=3.9 w=3.9
C0 a b 1.5e-15
C1 c vss 2e-15
.ends cell
