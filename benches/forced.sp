* Whole macro with a code forced from reset: test-mode reads against the settled value of that code

.include ../ip/cptrim.sp
.include ../ip/ctrl.sp

* The reference is the pump's own test-mode current at the forced code, read at the end of a
* static start of start_settle, once three edges of tm_up and tm_dn have set its steering gates.
* After the macro bench's 2 us the read still moved by 2.7 to 7.8 nA over 100 ns, so the start
* here is 5 us. Normal mode and the clocks then run for clock_cycles, and test mode starts
* again with the clocks stopped. The residual is read 250 ns and 450 ns in, the macro bench's
* earliest settled read. The code then steps down by one and back, and is read one sweep step
* later, as in the macro bench's code sweep.
.param period=10n
.param start_settle=5u
.param clock_cycles=21
.param test_start={start_settle + (clock_cycles + 1)*period}
.param code=28
.param step_down={test_start + 460n}
.param step_up={test_start + 560n}
.csparam supply={vdd}
.csparam code={code}
.csparam test_start={test_start}
.csparam reference_check_start={start_settle - 120n}
.csparam reference_check_end={start_settle - 110n}
.csparam reference_start={start_settle - 20n}
.csparam reference_end={start_settle - 10n}
.csparam settle_current=1n
.csparam early_start={test_start + 240n}
.csparam early_end={test_start + 250n}
.csparam late_start={test_start + 440n}
.csparam late_end={test_start + 450n}
.csparam step_start={step_up + 90n}
.csparam step_end={step_up + 100n}

* supply and the macro; the 10 uA reference comes from the bench's own supply
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
xdut vdd 0 ibias ref fb rst_n trim_en code_frc code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ tm_up tm_dn cpout_pin code0 code1 code2 code3 code4 code5 done cptrim

* ammeter at the pump's pin
vpin cpout_pin cpout 0

* reference and feedback as in the macro bench, 1 kohm and 100 ps edges
vref ref_source 0 pulse(0 {vdd} {start_settle + 1n} 100p 100p 4.9n {period} {clock_cycles})
rref ref_source ref 1k
vfb fb_source 0 pulse(0 {vdd} {start_settle + 1.03n} 100p 100p 4.9n {period + 0.2p} {clock_cycles})
rfb fb_source fb 1k

* reset, no trim request, test mode in the static start and from test_start
vrst rst_source 0 pwl(0 0 {start_settle + 50n} 0 {start_settle + 50.1n} {vdd})
rrst rst_source rst_n 1k
vtrim trim_en 0 0
vtm tm_source 0 pwl(0 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0 20n 0 20.1n {vdd} {start_settle - 4n} {vdd}
+ {start_settle - 3.9n} 0 {test_start} 0 {test_start + 100p} {vdd})
rtmu tm_source tm_up 1k
rtmd tm_source tm_dn 1k

* code forced through the logic from reset; one code down and back after the residual
.param bit0={floor(code/1) - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}
.param down0={floor((code - 1)/1) - 2*floor((code - 1)/2)}
.param down1={floor((code - 1)/2) - 2*floor((code - 1)/4)}
.param down2={floor((code - 1)/4) - 2*floor((code - 1)/8)}
.param down3={floor((code - 1)/8) - 2*floor((code - 1)/16)}
.param down4={floor((code - 1)/16) - 2*floor((code - 1)/32)}
.param down5={floor((code - 1)/32) - 2*floor((code - 1)/64)}
vfrc frc_source 0 {vdd}
rfrc frc_source code_frc 1k
vcin0 cin_source0 0 pwl(0 {vdd*bit0} {step_down} {vdd*bit0} {step_down + 100p} {vdd*down0} {step_up} {vdd*down0} {step_up + 100p} {vdd*bit0})
vcin1 cin_source1 0 pwl(0 {vdd*bit1} {step_down} {vdd*bit1} {step_down + 100p} {vdd*down1} {step_up} {vdd*down1} {step_up + 100p} {vdd*bit1})
vcin2 cin_source2 0 pwl(0 {vdd*bit2} {step_down} {vdd*bit2} {step_down + 100p} {vdd*down2} {step_up} {vdd*down2} {step_up + 100p} {vdd*bit2})
vcin3 cin_source3 0 pwl(0 {vdd*bit3} {step_down} {vdd*bit3} {step_down + 100p} {vdd*down3} {step_up} {vdd*down3} {step_up + 100p} {vdd*bit3})
vcin4 cin_source4 0 pwl(0 {vdd*bit4} {step_down} {vdd*bit4} {step_down + 100p} {vdd*down4} {step_up} {vdd*down4} {step_up + 100p} {vdd*bit4})
vcin5 cin_source5 0 pwl(0 {vdd*bit5} {step_down} {vdd*bit5} {step_down + 100p} {vdd*down5} {step_up} {vdd*down5} {step_up + 100p} {vdd*bit5})
rcin0 cin_source0 code_in0 1k
rcin1 cin_source1 code_in1 1k
rcin2 cin_source2 code_in2 1k
rcin3 cin_source3 code_in3 1k
rcin4 cin_source4 code_in4 1k
rcin5 cin_source5 code_in5 1k

* code outputs into a register's input
ccode0 code0 0 2f
ccode1 code1 0 2f
ccode2 code2 0 2f
ccode3 code3 0 2f
ccode4 code4 0 2f
ccode5 code5 0 2f
cdone done 0 2f

* loop filter, starting at 0.9 V
rfilter cpout filter 8k
cfilter filter 0 20p
cripple cpout 0 2p
.ic v(cpout)=0.9 v(filter)=0.9

* Both PFD flops start clear, as the first clock edges would leave them. An operating point can
* set either one, and a line that starts high never kicks its bootstrap, so its switch stays off
* through the static start (the up flop at ff_hot).
.ic v(xdut.xpfd.q_up)=0 v(xdut.xpfd.q_dn)=0

* test mode holds cpout at 0.9 V through a bench switch
vhold hold 0 0.9
vholdon hold_on 0 pwl(0 1 {start_settle - 4n} 1 {start_settle - 3.9n} 0 {test_start} 0 {test_start + 100p} 1)
shold cpout hold hold_on 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vpin)

.control
set num_threads=1
option klu

* the macro bench's tolerances after done, where it reads the residual and the code sweep
set xtrtol=7
let run_stop = step_end + 2n
tran 50p $&run_stop 0 250p
.include measure/forced.ctl
quit
.endc

.end
