* Charge error figures from made-up runs, the worst one negative
* expect charge_error_fc 0.7
* expect width_min_ns 1.9
* expect width_max_ns 2.2

rload load 0 1k
vload load 0 0

.control
let errors = vector(9)*0 + 0.1f
let widths = vector(9)*0 + 2n
let errors[4] = -0.7f
let errors[7] = 0.5f
let widths[2] = 1.9n
let widths[8] = 2.2n
.include ../../benches/measure/charge.ctl
quit 0
.endc
.end
