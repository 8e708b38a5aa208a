* Best code when the code above the crossing is the nearer one
* expect best_code 23

* The pin current follows the code through a 5 ns lag, so a read that comes too early is off.
vcode codev 0 32
rcode codev lagged 5k
clag lagged 0 1p
vout out 0 0
bpin 0 out i = (v(lagged) - 22.6)*0.1u

.control
let dwell = 30n
let read_span = 5n
stop when time > 50n
tran 0.1n 1u 0 1n
.include ../../benches/measure/bestcode.ctl
print best_code
quit 0
.endc
.end
