* A transient that ends before the residual is read must fail
* expect failure
.param vdd=1.8
.csparam period=10n
.csparam trim_start=103.7n
.csparam test_start=2160n
.csparam logic_normal_ua=20
.csparam logic_trim_ua=20
.csparam supply=1.8
.csparam trim_window_start=300n
.csparam trim_window_end=1300n
.csparam normal_start=2111n
.csparam normal_end=2151n
.csparam residual_first=2410n
.csparam residual_step=100n
.csparam residual_window=10n
.csparam residual_limit=4660n
.csparam settle_current=1n
.csparam sweep_step=100n
.csparam sweep_steps=16

vdd vdd 0 1.8
iload vdd 0 pwl(0 274u 1500n 274u 1500.1n 157u)
vdone done 0 pwl(0 0 1500n 0 1500.1n 1.8)

* code pins: the trimmed code, or code_in once code_frc is high
vfrc code_frc 0 0
vcin0 code_in0 0 0
vcin1 code_in1 0 0
vcin2 code_in2 0 0
vcin3 code_in3 0 0
vcin4 code_in4 0 0
vcin5 code_in5 0 0
bcode0 code0 0 v = v(code_frc) > 0.9 ? v(code_in0) : 1.8
bcode1 code1 0 v = v(code_frc) > 0.9 ? v(code_in1) : 0
bcode2 code2 0 v = v(code_frc) > 0.9 ? v(code_in2) : 1.8
bcode3 code3 0 v = v(code_frc) > 0.9 ? v(code_in3) : 0
bcode4 code4 0 v = v(code_frc) > 0.9 ? v(code_in4) : 0
bcode5 code5 0 v = v(code_frc) > 0.9 ? v(code_in5) : 1.8

* pin current: the residual at the trimmed code, then the forced code's
vpin pin 0 0
vresidual residual 0 pwl(0 0 2160n 0 2160.1n -0.4 2460n -0.4 2460.1n -0.36 2560n -0.36 2560.1n -0.3305 2660n -0.3305 2660.1n -0.33)
bpin 0 pin i = v(code_frc) > 0.9 ? (v(pin_code) - 40.3)*0.1u : v(residual)*1u
bpincode pin_code 0 v = (v(code0) > 0.9) + 2*(v(code1) > 0.9) + 4*(v(code2) > 0.9)
+ + 8*(v(code3) > 0.9) + 16*(v(code4) > 0.9) + 32*(v(code5) > 0.9)

.control
let run_stop = residual_limit + 2n + sweep_steps*sweep_step + 10n
stop when time > $&residual_first
tran 1n 2500n
.include ../../benches/measure/macro.ctl
quit 0
.endc
.end
