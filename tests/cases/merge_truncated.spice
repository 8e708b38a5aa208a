* Truncated extraction: the subcircuit is never closed
.subckt cell a b c vdd
X0 a b c vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=10
X1 a b c vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=10
