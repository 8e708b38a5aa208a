* Linearity with fewer charges than phases must fail
* expect failure

rload load 0 1k
vload load 0 0

.control
let phase = vector(21)
let charge = vector(20)
.include ../../benches/measure/linearity.ctl
quit 0
.endc
.end
