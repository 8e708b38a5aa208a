* Wide compliance with one point missing from the down ramp
* expect failure

rload load 0 1k
vload load 0 0

.control
let both = vector(41)*0
let up = vector(41)*0 + 20u
let down = vector(40)*0 + 20u
.include ../../sweeps/measure/wide.ctl
quit 0
.endc
.end
