* Whole macro from reset through trim to locked pumping, then the residual and a settled code sweep

.include ../ip/cptrim.sp
.include ../ip/ctrl.sp

.param period=10n

* The pump is held in test mode with the clocks stopped for the first start_settle, once its
* steering gates have been set by three edges of tm_up and tm_dn, so that the bias lines settle
* from power-up in a static circuit. Normal mode and the clocks then start, reset is released
* and trim_en rises.
.param start_settle=2u
.param trim_start={start_settle + 103.7n}

* The logic's supply current is the flow bench's estimate at typical (flow.idd_normal_ua and
* flow.idd_trim_ua, activity set by hand in flow/flow.tcl); the logic is simulated as RTL.
.param logic_normal_ua=22.6
.param logic_trim_ua=144.1

* The clocks stop clock_cycles after start_settle, and test mode starts 4 ns later. The supply is
* read over the last four cycles of normal mode, once the main pump has settled after done. The residual is read
* every residual_step from 250 ns into test mode until two successive reads move by no more than
* settle_current, so the earliest settled read is 450 ns in. The code sweep then steps the
* forced code one code at a time from the trimmed code, reading each code sweep_step after its
* step.
.param clock_cycles=217
.param test_start={start_settle + clock_cycles*period}
.csparam period={period}
.csparam trim_start={trim_start}
.csparam test_start={test_start}
.csparam logic_normal_ua={logic_normal_ua}
.csparam logic_trim_ua={logic_trim_ua}
.csparam supply={vdd}
.csparam trim_window_start={start_settle + 400n}
.csparam trim_window_end={start_settle + 1400n}
.csparam normal_start={start_settle + 1n + (clock_cycles - 5)*period}
.csparam normal_end={start_settle + 1n + (clock_cycles - 1)*period}
.csparam residual_first={test_start + 250n}
.csparam residual_step=100n
.csparam residual_window=10n
.csparam residual_limit={test_start + 2500n}
.csparam settle_current=1n
.csparam sweep_step=100n
.csparam sweep_steps=16

* supply and the macro; the 10 uA reference comes from the bench's own supply
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
xdut vdd 0 ibias ref fb rst_n trim_en code_frc code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ tm_up tm_dn cpout_pin code0 code1 code2 code3 code4 code5 done cptrim

* ammeter at the pump's pin, so the residual excludes the loop filter's discharge
vpin cpout_pin cpout 0

* reference, 1 kohm and 100 ps edges, stopping after the last normal-mode cycle
vref ref_source 0 pulse(0 {vdd} {start_settle + 1n} 100p 100p 4.9n {period} {clock_cycles})
rref ref_source ref 1k

* feedback 30 ps late and slipping 0.2 ps a cycle, as a PLL off lock would be
vfb fb_source 0 pulse(0 {vdd} {start_settle + 1.03n} 100p 100p 4.9n {period + 0.2p} {clock_cycles})
rfb fb_source fb 1k

* reset, trim request, test mode
vrst rst_source 0 pwl(0 0 {start_settle + 50n} 0 {start_settle + 50.1n} {vdd})
rrst rst_source rst_n 1k
vtrim trim_source 0 pwl(0 0 {trim_start} 0 {trim_start + 100p} {vdd})
rtrim trim_source trim_en 1k
vtm tm_source 0 pwl(0 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0 20n 0 20.1n {vdd} {start_settle - 4n} {vdd}
+ {start_settle - 3.9n} 0 {test_start} 0 {test_start + 100p} {vdd})
rtmu tm_source tm_up 1k
rtmd tm_source tm_dn 1k

* forced code, off until the code sweep, which alters these sources
vfrc frc_source 0 0
rfrc frc_source code_frc 1k
vcin0 cin_source0 0 0
vcin1 cin_source1 0 0
vcin2 cin_source2 0 0
vcin3 cin_source3 0 0
vcin4 cin_source4 0 0
vcin5 cin_source5 0 0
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

* test mode holds cpout at 0.9 V through a bench switch
vhold hold 0 0.9
vholdon hold_on 0 pwl(0 0 {test_start} 0 {test_start + 100p} 1)
shold cpout hold hold_on 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vdd) i(vpin)

.control
set num_threads=1
option klu

* XSPICE parts force trtol to 1. Through the search it is raised only to 2: at 3 and above the
* replica's decisions at trial codes 28 and 29 come out otherwise than in a run at ten times
* tighter tolerances, at tt. Once done has risen no replica charge is integrated any more, so 7
* serves for the normal-mode and test-mode reads.
set xtrtol=2

* Reset and trim, then normal mode and test mode with the clocks stopped. The run pauses at the
* first residual read, and the measurement resumes it for the later reads and the code sweep.
let run_stop = residual_limit + 2n + sweep_steps*sweep_step + 10n
let done_level = supply/2
stop when v(done) > $&done_level
tran 50p $&run_stop 0 250p
set xtrtol=7
delete all
stop when time > $&residual_first
resume
.include measure/macro.ctl
* stop here, so batch mode runs no further analysis
quit
.endc

.end
