* A best code at the end of the range must fail
* expect failure

vcode codev 0 32
rcode codev 0 1k
vout out 0 0
bpin 0 out i = (v(codev) - 0.2)*0.1u

.control
.include ../../benches/measure/bestcode.ctl
print best_code
quit 0
.endc
.end
