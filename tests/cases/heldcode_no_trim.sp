* Held-code figures with no current at the trim condition must fail
* expect failure

rload load 0 1k
vload load 0 0

.control
let held_code = 32
let reads = vector(4)*0 + 100n
let earlier = reads
.include ../../benches/measure/heldcode.ctl
quit 0
.endc
.end
