* Charge figures with a run missing must fail
* expect failure

rload load 0 1k
vload load 0 0

.control
let errors = vector(8)
let widths = vector(11)
let normal_errors = vector(3)
.include ../../benches/measure/charge.ctl
quit 0
.endc
.end
