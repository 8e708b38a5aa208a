* A code with 16 readings must fail
* expect failure

rload load 0 1k
vload load 0 0

.control
let counts = vector(17)
let signal_low = -30m*counts/16
let signal_best = -10m*counts/16
let signal_high = 12m*vector(16)/16
let decision_low = 0
let decision_best = 0
let decision_high = 1
let current_low = -0.12u
let current_best = 0.03u
let current_high = 0.12u
.include ../../benches/measure/chain.ctl
quit 0
.endc
.end
