* Replica start and main pump return: bias settling across the trim

.csparam supply = {vdd}
.option reltol=1e-4 trtol=1

* supply, bias, PFD and both pumps at code 32; both outputs held at 0.9 V
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
xbias vdd 0 ibias vbp vbpc vbn vbnc ibn_m ibn_r ibn_buf ibn_cmp ibn_dly cp_bias
xpfd vdd 0 ref fb trim_mode en_rep tm_up tm_dn ibn_dly clk up upb dn dnb rup rupb rdn rdnb pfd
xcore vdd 0 vbp vbpc vbn vbnc 0 0 0 0 0 vdd
+ ibn_m vdd en_main upb up dn dnb vdd out
+ ibn_r en_trim en_rep rupb rup rdn rdnb vdd rout cp_core
xmain en_rep 0 0 vdd vdd en_main sky130_fd_sc_hd__inv_1
vout out 0 0.9
vrout rout 0 0.9
xclock clk 0 0 vdd vdd clock sky130_fd_sc_hd__clkbuf_1

* buffer and comparator ends of the bias block, powered
xnbuf ibn_buf ibn_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncmp ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* in-phase clocks through 1 kohm with 100 ps edges
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref ref_source ref 1k
vfb fb_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rfb fb_source fb 1k

* logic lines through kit buffers, moved on falling reference edges as the search moves them
* Test mode to 100 ns, normal mode to the wake at 206 ns, the replica started and the main pump
* parked 6 cycles later, done 149 cycles after that, test mode again 40 cycles after done.
vtm tm_in 0 pwl(0 {vdd} 96n {vdd} 96.1n 0 2156n 0 2156.1n {vdd})
xbtu tm_in 0 0 vdd vdd tm_up sky130_fd_sc_hd__buf_2
xbtd tm_in 0 0 vdd vdd tm_dn sky130_fd_sc_hd__buf_2
vtrim trim_in 0 pwl(0 0 206n 0 206.1n {vdd} 1756n {vdd} 1756.1n 0)
xbtrim trim_in 0 0 vdd vdd en_trim sky130_fd_sc_hd__buf_2
xbmode trim_in 0 0 vdd vdd trim_mode sky130_fd_sc_hd__buf_2
vrep rep_in 0 pwl(0 0 266n 0 266.1n {vdd} 1756n {vdd} 1756.1n 0)
xbrep rep_in 0 0 vdd vdd en_rep sky130_fd_sc_hd__buf_2

* start the main pump's steering gates where their bootstraps hold them in test mode, and both
* PFD flops clear; the parked replica's gates are clamped
.ic v(xpfd.q_up)=0 v(xpfd.q_dn)=0
.ic v(xcore.xmain.gup_out)={0.9 + 0.85*vdd} v(xcore.xmain.gdn_out)={0.9 + 0.85*vdd}
+ v(xcore.xmain.gup_dump)=0.9 v(xcore.xmain.gdn_dump)=0.9
.save i(vout) i(vrout) v(rup) v(vdd)

.control
set num_threads=1
option klu
* A 200 ps largest step reads both figures within 0.001 % of a run at 50 ps, at tt.
tran 10p 2216n 0 200p

* the main pump's test-mode current before the trim and 40 cycles after done
meas tran main_before avg i(vout) from=86n to=96n > /dev/null
meas tran main_after avg i(vout) from=2206n to=2216n > /dev/null

* the replica's charge a cycle over each bit's 16 pulses, from 8 ns into the cycle
let charged = integ(i(vrout))
let windows = vector(6)
let bit = 0
while bit < 6
  let first = 266n + (32 + 20*bit)*10n + 2n
  let last = first + 160n
  meas tran before find charged at=$&first > /dev/null
  meas tran after find charged at=$&last > /dev/null
  let windows[bit] = (after - before)/16
  let bit = bit + 1
end
let half = supply/2
meas tran rise when v(rup)=$&half rise=1 td=1600n > /dev/null
meas tran fall when v(rup)=$&half fall=1 td=1600n > /dev/null
let overlap = fall - rise

.include measure/wake.ctl
quit
.endc

.end
