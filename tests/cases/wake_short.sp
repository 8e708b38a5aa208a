* Bias settling figures with a window missing must fail
* expect failure

rload load 0 1k
vload load 0 0

.control
let windows = vector(5)
let overlap = 2n
let main_before = 0
let main_after = 0
.include ../../benches/measure/wake.ctl
quit 0
.endc
.end
