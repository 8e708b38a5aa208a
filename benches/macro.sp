* Whole macro from reset through trim to locked pumping, then the residual

.include ../ip/cptrim.sp
.include ../ip/ctrl.sp

.param period=10n
.param trim_start=103.7n
.param test_start=1600n
.param logic_ua=20

* supply and the macro; the 10 uA reference comes from the bench's own supply
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
xdut vdd 0 ibias ref fb rst_n trim_en code_frc code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ tm_up tm_dn cpout_pin code0 code1 code2 code3 code4 code5 done cptrim

* ammeter at the pump's pin, so the residual excludes the loop filter's discharge
vpin cpout_pin cpout 0

* reference, 1 kohm and 100 ps edges
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n {period})
rref ref_source ref 1k

* feedback 30 ps late and slipping 0.2 ps a cycle, as a PLL off lock would be
vfb fb_source 0 pulse(0 {vdd} 1.03n 100p 100p 4.9n {period + 0.2p})
rfb fb_source fb 1k

* reset, trim request, test mode
vrst rst_source 0 pwl(0 0 50n 0 50.1n {vdd})
rrst rst_source rst_n 1k
vtrim trim_source 0 pwl(0 0 {trim_start} 0 {trim_start + 100p} {vdd})
rtrim trim_source trim_en 1k
vtm tm_source 0 pwl(0 0 {test_start} 0 {test_start + 100p} {vdd})
rtmu tm_source tm_up 1k
rtmd tm_source tm_dn 1k

* no forced code
vfrc code_frc 0 0
vcin0 code_in0 0 0
vcin1 code_in1 0 0
vcin2 code_in2 0 0
vcin3 code_in3 0 0
vcin4 code_in4 0 0
vcin5 code_in5 0 0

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
shold cpout hold hold_on 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* second bias and core on their own supply: codes 16 to 47, 50 ns a code, for the best code.
* A code step settles with a 25 ns time constant, so a full 64-code sweep at 25 ns a code read a
* step late; 16 to 47 holds the best code for an untrimmed mismatch within +-8 %.
vdd2 vdd2 0 {vdd}
ibias2 vdd2 ibias2 10u
xbias2 vdd2 0 ibias2 vbp2 vbpc2 vbn2 vbnc2 dump_m2 dump_r2 ibn_buf2 ibn_cmp2 ibn_dly2 cp_bias
xcore2 vdd2 0 vbp2 vbpc2 vbn2 vbnc2 0 vdd2 vdd2 0 vdd2 sweep0 sweep1 sweep2 sweep3 sweep4 sweep5 out2 dump_m2
+ vdd2 0 0 vdd2 vdd2 outr2 dump_r2 cp_core
xnbuf2 ibn_buf2 ibn_buf2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncmp2 ibn_cmp2 ibn_cmp2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndly2 ibn_dly2 ibn_dly2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vout2 out2 0 0.9
voutr2 outr2 0 0.9
vsweep0 sweep0 0 pulse(0 {vdd} 50n 100p 100p {50n - 100p} 100n)
vsweep1 sweep1 0 pulse(0 {vdd} 100n 100p 100p {100n - 100p} 200n)
vsweep2 sweep2 0 pulse(0 {vdd} 200n 100p 100p {200n - 100p} 400n)
vsweep3 sweep3 0 pulse(0 {vdd} 400n 100p 100p {400n - 100p} 800n)
vsweep4 sweep4 0 pwl(0 {vdd} 800n {vdd} 800.1n 0)
vsweep5 sweep5 0 pwl(0 0 800n 0 800.1n {vdd})

.save v(vdd) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(cpout) v(trim_en)
.save i(vdd) i(vpin) i(vout2)

* trim time, in reference cycles from trim_en
.meas tran done_at when v(done)={vdd/2} rise=1
.meas tran trim_cycles param='(done_at - trim_start)/period'

* supply current: trim window, and normal mode after done; the logic's share is its budget
.meas tran idd_trim_a avg i(vdd) from=300n to=1300n
.meas tran idd_normal_a avg i(vdd) from=1480n to=1590n
.meas tran idd_trim_ua param='-idd_trim_a*1e6 + logic_ua'
.meas tran idd_normal_ua param='-idd_normal_a*1e6 + logic_ua'

* residual with tm_up and tm_dn held, a cycle at a time after the switch to test mode
* Read at the pump's pin: the hold source also takes the loop filter's discharge, which decays
* with the filter's 160 ns time constant and would add to or mask the pump's own mismatch.
.meas tran residual_early avg i(vpin) from=1700n to=1710n
.meas tran residual_late avg i(vpin) from=1790n to=1800n
.meas tran residual_pct param='100*abs(residual_late)/20u'
.meas tran residual_drift_pct param='100*abs(residual_late - residual_early)/20u'

.control
set num_threads=1
tran 50p 1800n 0 250p
.include measure/macro.ctl
* stop here, so batch mode runs no second analysis
quit
.endc

.end
