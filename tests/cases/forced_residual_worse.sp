* Reads settling towards the DC value, the residual further from it than the step read
* expect residual_pct 0.25
* expect dc_pct -0.2
* expect drift_pct 0.15
* expect settle_residual_pct 0.05
* expect settle_step_pct 0.01
* expect settle_pct 0.05

* In test mode the pin reads -20 nA, then -50 nA, and -42 nA after the code step.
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
ipin 0 pin pwl(0 -40n 2n -40n 2.1n 0 220n 0 220.1n -20n 600n -20n 600.1n -50n 700n -50n 700.1n -42n)

.control
tran 1n 890n
.include ../../benches/measure/forced.ctl
quit 0
.endc
.end
