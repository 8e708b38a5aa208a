* Code sweep with no sweep at all must fail
* expect failure

rload load 0 1k
vload load 0 0

.control
.include ../../benches/measure/codesweep.ctl
quit 0
.endc
.end
