* Held-code figures from three ends only must fail
* expect failure

rload load 0 1k
vload load 0 0

.control
let held_code = 32
let trim_current = 0
let reads = vector(3)*0 + 100n
let earlier = reads
.include ../../benches/measure/heldcode.ctl
quit 0
.endc
.end
