* Bias settling figures with a normal-mode pulse in place of the trim overlap must fail
* expect failure

rload load 0 1k
vload load 0 0

.control
let windows = vector(6)
let overlap = 0.4n
let main_before = 0
let main_after = 0
.include ../../benches/measure/wake.ctl
quit 0
.endc
.end
