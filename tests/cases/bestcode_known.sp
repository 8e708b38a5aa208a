* Best code of a made-up pump whose mismatch crosses zero at code 40.3
* expect best_code 40

vcode codev 0 32
rcode codev 0 1k
vout out 0 0
bpin 0 out i = (v(codev) - 40.3)*0.1u

.control
.include ../../benches/measure/bestcode.ctl
print best_code
quit 0
.endc
.end
