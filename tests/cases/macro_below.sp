* Trimmed code above the best code, with the copy's current falling
* expect trim_code 28
* expect best_code 25
* expect code_error 3

vdd vdd 0 1.62
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 1.62
vcode3 code3 0 1.62
vcode4 code4 0 1.62
vcode5 code5 0 0
bcopy 0 out2 i = (24.6 - 16 - floor(time/50n))*0.1u
vout2 out2 0 0
rout2 out2 0 1k

.control
tran 50p 1800n
.include ../../benches/measure/macro.ctl
quit 0
.endc
.end
