* A deck without the pin ammeter must fail
* expect failure

vcode codev 0 32
rcode codev 0 1k
rout out 0 1k
bpin 0 out i = (v(codev) - 40.3)*0.1u

.control
.include ../../benches/measure/bestcode.ctl
print best_code
quit 0
.endc
.end
