* A transient that ends before the last read must fail
* expect failure
.param vdd=1.8
.csparam supply=1.8
.csparam code=28
.csparam test_start=220n
.csparam early_start=460n
.csparam early_end=470n
.csparam late_start=660n
.csparam late_end=670n
.csparam step_start=870n
.csparam step_end=880n

vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 1.8
vcode3 code3 0 1.8
vcode4 code4 0 1.8
vcode5 code5 0 0
vpin pin 0 0
ipin 0 pin pwl(0 -40n 2n -40n 2.1n 0 220n 0 220.1n -60n 600n -60n 600.1n -35n 700n -35n 700.1n -48n)

.control
tran 1n 800n
.include ../../benches/measure/forced.ctl
quit 0
.endc
.end
