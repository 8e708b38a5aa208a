* Trimmed code below the best code, with the pin current rising with code
* expect trim_cycles 139.635
* expect idd_trim_ua 418.1
* expect idd_normal_ua 179.6
* expect residual_pct 1.65
* expect residual_drift_pct 0.0025
* expect residual_settled_ns 650
* expect trim_code 37
* expect best_code 40
* expect code_error 3
* expect best_residual_pct 0.15

* The pins hold 37 (100101) until a code is forced, and done rises at 1500.05 ns, 139.635
* cycles after trim_en. In test mode the pin reads -0.4, -0.36, -0.3305 and then -0.33 uA
* at 100 ns steps, so the residual has settled 650 ns in. A forced code reads
* (code - 40.3) x 0.1 uA, so the sweep goes up to 41 and 40 is the best.
.param vdd=1.8
.csparam period=10n
.csparam trim_start=103.7n
.csparam test_start=2160n
.csparam logic_normal_ua=22.6
.csparam logic_trim_ua=144.1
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
tran 1n $&run_stop
.include ../../benches/measure/macro.ctl
quit 0
.endc
.end
