* Code sweep with a code missing must fail
* expect failure

rload load 0 1k
vload load 0 0

.control
let pin = vector(63)
.include ../../benches/measure/codesweep.ctl
quit 0
.endc
.end
