* Charge error figures with the worst one positive and late
* expect charge_error_fc 0.9
* expect width_min_ns 2.0
* expect width_max_ns 2.0
* expect normal_charge_fc 0.25

rload load 0 1k
vload load 0 0

.control
let errors = vector(9)*0
let widths = vector(12)*0 + 2n
let normal_errors = vector(3)*0
let normal_errors[0] = 0.25f
let normal_errors[2] = -0.05f
let widths[9] = 0.1n
let errors[2] = -0.3f
let errors[6] = 0.9f
.include ../../benches/measure/charge.ctl
quit 0
.endc
.end
