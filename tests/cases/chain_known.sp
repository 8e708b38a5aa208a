* Chain figures from made-up signals, the best code's current between zero and half a code
* expect v16_low_mv -30
* expect v16_best_mv -10
* expect v16_high_mv 12
* expect mv_per_lsb 21
* expect mv_per_lsb_8 10.5
* expect expect_best 0
* expect sign_ok 1

rload load 0 1k
vload load 0 0

.control
let counts = vector(17)
let signal_low = -30m*counts/16
let signal_best = -10m*counts/16
let signal_high = 12m*counts/16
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
