* Charge error figures from made-up runs, the worst one negative
* expect charge_error_fc 0.7
* expect width_min_ns 1.9
* expect width_max_ns 2.2
* expect normal_charge_fc 0.3
* expect normal_width_ns 0.4

rload load 0 1k
vload load 0 0

.control
let errors = vector(9)*0 + 0.1f
let widths = vector(12)*0 + 2n
let normal_errors = vector(3)*0 - 0.1f
let normal_errors[1] = -0.3f
let normal_errors[2] = 0.2f
let widths[9] = 0.4n
let widths[10] = 0.4n
let widths[11] = 0.4n
let errors[4] = -0.7f
let errors[7] = 0.5f
let widths[2] = 1.9n
let widths[8] = 2.2n
.include ../../benches/measure/charge.ctl
quit 0
.endc
.end
