* A pin current that falls with the code has the wrong sign and must fail
* expect failure

vcode codev 0 32
rcode codev lagged 5k
clag lagged 0 1p
vout out 0 0
bpin 0 out i = (40.3 - v(lagged))*0.1u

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
