* Charge per cycle of the PFD and main pump against phase error

.csparam supply = {vdd}

* a cycle's charge is a small difference of large integrals, so the steps are kept short
.option reltol=1e-4 trtol=1

* supply, bias, PFD and pump core at code 32, output held at 0.9 V, the replica parked
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
xbias vdd 0 ibias vbp vbpc vbn vbnc ibn_m ibn_r ibn_buf ibn_cmp ibn_dly cp_bias
xpfd vdd 0 ref fb 0 0 tm_up tm_dn ibn_dly clk up upb dn dnb rup rupb rdn rdnb pfd
xcore vdd 0 vbp vbpc vbn vbnc 0 0 0 0 0 vdd
+ ibn_m vdd vdd upb up dn dnb vdd out
+ ibn_r 0 0 rupb rup rdn rdnb 0 outr cp_core
vout out 0 0.9
voutr outr 0 0

* the logic's clock input on the buffered reference
xclock clk 0 0 vdd vdd clock sky130_fd_sc_hd__clkbuf_1

* buffer and comparator ends of the bias block, powered
xnbuf ibn_buf ibn_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncmp ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* test mode at first, with the steering gates started where their bootstraps hold them, so the
* operating point is the running pump's and the bias needs no microseconds to settle
vtm tm_in 0 pwl(0 {vdd} 97n {vdd} 97.1n 0)
xbtu tm_in 0 0 vdd vdd tm_up sky130_fd_sc_hd__buf_2
xbtd tm_in 0 0 vdd vdd tm_dn sky130_fd_sc_hd__buf_2

* clocks through 1 kohm with 100 ps edges from 100 ns
* fb lags ref by the phase error on node phase (in ns), which steps by 0.1 ns every four cycles
* from -1 to +1 ns while both clocks are low. A negative phase makes fb lead.
vphase phase 0 pwl(0 -1
+ 138n -1 138.1n -0.9 178n -0.9 178.1n -0.8 218n -0.8 218.1n -0.7 258n -0.7 258.1n -0.6
+ 298n -0.6 298.1n -0.5 338n -0.5 338.1n -0.4 378n -0.4 378.1n -0.3 418n -0.3 418.1n -0.2
+ 458n -0.2 458.1n -0.1 498n -0.1 498.1n 0 538n 0 538.1n 0.1 578n 0.1 578.1n 0.2
+ 618n 0.2 618.1n 0.3 658n 0.3 658.1n 0.4 698n 0.4 698.1n 0.5 738n 0.5 738.1n 0.6
+ 778n 0.6 778.1n 0.7 818n 0.7 818.1n 0.8 858n 0.8 858.1n 0.9 898n 0.9 898.1n 1)
bref ref_source 0 v = (time > 100n)*{vdd}*0.5*(tanh((time - 10n*floor(time/10n) - 1.05n)/45p)
+ - tanh((time - 10n*floor(time/10n) - 6.05n)/45p))
bfb fb_source 0 v = (time > 100n)*{vdd}*0.5*(tanh((time - 1n*v(phase) - 10n*floor((time - 1n*v(phase))/10n) - 1.05n)/45p)
+ - tanh((time - 1n*v(phase) - 10n*floor((time - 1n*v(phase))/10n) - 6.05n)/45p))
rref ref_source ref 1k
rfb fb_source fb 1k

* start with both flops clear, as in a locked loop
.ic v(xpfd.q_up)=0 v(xpfd.q_dn)=0
.ic v(xcore.xmain.gup_out)={0.9 + 0.85*vdd} v(xcore.xmain.gdn_out)={0.9 + 0.85*vdd}
+ v(xcore.xmain.gup_dump)=0.9 v(xcore.xmain.gdn_dump)=0.9
.save i(vout) v(phase)

.control
set num_threads=1
option klu
tran 5p 940n 100n 20p

* the fourth cycle's charge at each phase, from 8 ns into a cycle, clear of every edge
let pumped = integ(i(vout))
let phase = vector(21)
let charge = vector(21)
let index = 0
while index < 21
  let phase[index] = (index - 10)*0.1n
  let start = 100n + index*40n + 28n
  let stop = start + 10n
  meas tran before find pumped at=$&start > /dev/null
  meas tran after find pumped at=$&stop > /dev/null
  let charge[index] = after - before
  let index = index + 1
end

.include measure/linearity.ctl
quit
.endc

.end
