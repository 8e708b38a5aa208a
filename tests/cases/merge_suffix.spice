* Garbled extraction: a junction perimeter with a scale suffix that SPICE does not know
.subckt cell a b c vdd
X0 a b c vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.2 ps=2q w=0.5 l=10
X1 c b a vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=0.5 l=10
.ends cell
