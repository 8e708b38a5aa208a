* Charge per cycle of the PFD and main pump against phase error

.csparam supply = {vdd}

* a cycle's charge is a small difference of large integrals, so the steps are kept short
.option reltol=1e-4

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

* test mode while the bias settles from start-up, with one toggle to set the gate bootstraps
vtm tm_in 0 pwl(0 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0 20n 0 20.1n {vdd} 2497n {vdd} 2497.1n 0)
xbtu tm_in 0 0 vdd vdd tm_up sky130_fd_sc_hd__buf_2
xbtd tm_in 0 0 vdd vdd tm_dn sky130_fd_sc_hd__buf_2

* clocks through 1 kohm with 100 ps edges from 2.5 us
* fb lags ref by the phase error on node phase (in ns), which steps by 0.1 ns every four cycles
* from -1 to +1 ns while both clocks are low. A negative phase makes fb lead.
vphase phase 0 pwl(0 -1
+ 2538n -1 2538.1n -0.9 2578n -0.9 2578.1n -0.8 2618n -0.8 2618.1n -0.7 2658n -0.7 2658.1n -0.6
+ 2698n -0.6 2698.1n -0.5 2738n -0.5 2738.1n -0.4 2778n -0.4 2778.1n -0.3 2818n -0.3 2818.1n -0.2
+ 2858n -0.2 2858.1n -0.1 2898n -0.1 2898.1n 0 2938n 0 2938.1n 0.1 2978n 0.1 2978.1n 0.2
+ 3018n 0.2 3018.1n 0.3 3058n 0.3 3058.1n 0.4 3098n 0.4 3098.1n 0.5 3138n 0.5 3138.1n 0.6
+ 3178n 0.6 3178.1n 0.7 3218n 0.7 3218.1n 0.8 3258n 0.8 3258.1n 0.9 3298n 0.9 3298.1n 1)
bref ref_source 0 v = (time > 2.5u)*{vdd}*0.5*(tanh((time - 10n*floor(time/10n) - 1.05n)/45p)
+ - tanh((time - 10n*floor(time/10n) - 6.05n)/45p))
bfb fb_source 0 v = (time > 2.5u)*{vdd}*0.5*(tanh((time - 1n*v(phase) - 10n*floor((time - 1n*v(phase))/10n) - 1.05n)/45p)
+ - tanh((time - 1n*v(phase) - 10n*floor((time - 1n*v(phase))/10n) - 6.05n)/45p))
rref ref_source ref 1k
rfb fb_source fb 1k

* start with both flops clear, as in a locked loop
.ic v(xpfd.q_up)=0 v(xpfd.q_dn)=0
.save i(vout) v(phase)

.control
set num_threads=1
tran 5p 3.34u 2.5u 20p

* the fourth cycle's charge at each phase, from 8 ns into a cycle, clear of every edge
let pumped = integ(i(vout))
let phase = vector(21)
let charge = vector(21)
let index = 0
while index < 21
  let phase[index] = (index - 10)*0.1n
  let start = 2.5u + index*40n + 28n
  let stop = start + 10n
  meas tran before find pumped at=$&start
  meas tran after find pumped at=$&stop
  let charge[index] = after - before
  let index = index + 1
end

.include measure/linearity.ctl
quit
.endc

.end
