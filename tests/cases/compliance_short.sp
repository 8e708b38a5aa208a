* Compliance with one sweep cut short must fail
* expect failure

rload load 0 1k
vload load 0 0

.control
let low = 30
let high = 32
let both = vector(99)*0
let up = vector(99)*0 + 20u
let down = vector(98)*0 + 20u
.include ../../benches/measure/compliance.ctl
quit 0
.endc
.end
