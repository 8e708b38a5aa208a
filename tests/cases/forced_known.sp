* Reads settling towards the DC value, the step read further from it than the residual
* expect residual_pct 0.175
* expect dc_pct -0.2
* expect drift_pct 0.125
* expect settle_residual_pct 0.025
* expect settle_step_pct 0.04
* expect settle_pct 0.04

* The pins hold the forced 28 (011100). The operating point reads -40 nA. In test mode the pin
* reads -60 nA, then -35 nA, and -48 nA after the code step.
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
tran 1n 890n
.include ../../benches/measure/forced.ctl
quit 0
.endc
.end
