* Wide compliance with the down current off at 0.9 V
* expect failure

rload load 0 1k
vload load 0 0

.control
let both = vector(41)*0 + 20u
let up = vector(41)*0 + 20u
let down = vector(41)*0
.include ../../sweeps/measure/wide.ctl
quit 0
.endc
.end
