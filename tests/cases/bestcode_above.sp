* Best code when the code above the crossing is the nearer one
* expect best_code 23

vcode codev 0 32
rcode codev 0 1k
vout out 0 0
bpin 0 out i = (v(codev) - 22.6)*0.1u

.control
.include ../../benches/measure/bestcode.ctl
print best_code
quit 0
.endc
.end
