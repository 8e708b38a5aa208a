* A copy whose best code lies at the edge of the swept window must fail
* expect failure

vdd vdd 0 1.8
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 1.8
vcode5 code5 0 0
bcopy 0 out2 i = (12.2 - 16 - floor(time/50n))*0.1u
vout2 out2 0 0
rout2 out2 0 1k

.control
tran 50p 1800n
.include ../../benches/measure/macro.ctl
quit 0
.endc
.end
