* Held-code figures from a read that still moves by 3 nA must fail
* expect failure

rload load 0 1k
vload load 0 0

.control
let held_code = 32
let trim_current = 0
let reads = vector(4)*0 + 100n
let earlier = reads
let earlier[2] = 103n
.include ../../benches/measure/heldcode.ctl
quit 0
.endc
.end
