* A pin current that falls with the code has the wrong sign and must fail
* expect failure

vcode codev 0 32
rcode codev 0 1k
vout out 0 0
bpin 0 out i = (40.3 - v(codev))*0.1u

.control
.include ../../benches/measure/bestcode.ctl
print best_code
quit 0
.endc
.end
