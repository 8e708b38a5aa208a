* Garbled extraction: a device line that lost its model
.subckt cell a b
X0 a b w=0.5 l=10
.ends cell
