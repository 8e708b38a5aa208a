* Charge per cycle of the PFD and main pump against phase error

.csparam supply = {vdd}

* a cycle's charge is a small difference of large integrals, so the steps are kept short
.option reltol=1e-4

* supply, bias, PFD and pump core at code 32, output held at 0.9 V
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbp vbpc vbn vbnc dump_m dump_r ibn_buf ibn_cmp ibn_dly cp_bias
xpfd vdd 0 ref fb trim_mode en_rep tm_up tm_dn ibn_dly clk up upb dn dnb rup rupb rdn rdnb pfd
xcore vdd 0 vbp vbpc vbn vbnc upb up dn dnb vdd code0 code1 code2 code3 code4 code5 out dump_m
+ rupb rup rdn rdnb vdd outr dump_r cp_core
vout out 0 0.9
voutr outr 0 0.9

* the logic's clock input on the buffered reference
xclock clk 0 0 vdd vdd clock sky130_fd_sc_hd__clkbuf_1

* normal mode, replica parked
vmode trim_mode 0 0
venrep en_rep 0 0
vtmup tm_up 0 0
vtmdn tm_dn 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}

* clocks through 1 kohm with 100 ps edges; the loop delays fb by the phase error, so ref leads
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref ref_source ref 1k
vfb fb_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rfb fb_source fb 1k

* start with both flops clear, as in a locked loop
* A tristate PFD on two free-running clocks keeps whichever pairing of edges its first state
* gives. From an operating point with up set, the first fb edge sets dn, which resets both, and
* every later ref edge then reads as 9 ns early, so each run starts from the cleared state.
.ic v(xpfd.q_up)=0 v(xpfd.q_dn)=0

.control
set num_threads=1
option klu
let phase = vector(21)
let charge = vector(21)
set keep = "$curplot"

* one cycle's charge at each phase, after three cycles to settle
let index = 0
while index < 21
  let phase[index] = (index - 10)*0.1n
  let delay = 1n + phase[index]
  alter @vfb[pulse] = [ 0 $&supply $&delay 100p 100p 4.9n 10n ]
  tran 5p 45n 35n 20p
  let pumped = integ(i(vout))
  let total = pumped[length(pumped) - 1]
  set run = "$curplot"
  setplot $keep
  let charge[index] = {$run}.total
  let index = index + 1
end

.include measure/linearity.ctl
.endc

.end
