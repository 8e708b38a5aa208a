* Charge per trim pulse of the main pump against its DC mismatch

.csparam supply = {vdd}
.option reltol=1e-4

* supply, bias, PFD and pump core; both outputs held by sources
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
xbias vdd 0 ibias vbp vbpc vbn vbnc dump_m dump_r ibn_buf ibn_cmp ibn_dly cp_bias
xpfd vdd 0 ref fb trim_mode en_rep tm_up tm_dn ibn_dly clk up upb dn dnb rup rupb rdn rdnb pfd
xcore vdd 0 vbp vbpc vbn vbnc upb up dn dnb vdd code0 code1 code2 code3 code4 code5 out dump_m
+ rupb rup rdn rdnb vdd outr dump_r cp_core
vout out 0 0.9
voutr outr 0 0.9
xclock clk 0 0 vdd vdd clock sky130_fd_sc_hd__clkbuf_1

* buffer and comparator ends of the bias block, powered
xnbuf ibn_buf ibn_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncmp ibn_cmp ibn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim mode, replica parked; test inputs hold both currents on for the DC point
vmode trim_mode 0 {vdd}
venrep en_rep 0 0
vtmup tm_up 0 {vdd}
vtmdn tm_dn 0 {vdd}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}

* in-phase clocks through 1 kohm with 100 ps edges
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref ref_source ref 1k
vfb fb_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rfb fb_source fb 1k

.control
set num_threads=1
option klu
set keep = "$curplot"
let errors = vector(9)
let widths = vector(9)
let run = 0

* codes 0, 32 and 63 at 0.5, 0.9 and 1.05 V
foreach code 0 32 63
  let bit5 = floor($code/32)
  let rest = $code - 32*bit5
  let high = supply*bit5
  let low = 0
  if rest > 0
    let low = supply
  end
  alter vcode5 dc = $&high
  alter vcode0 dc = $&low
  alter vcode1 dc = $&low
  alter vcode2 dc = $&low
  alter vcode3 dc = $&low
  alter vcode4 dc = $&low
  foreach level 0.5 0.9 1.05
    alter vout dc = $level
    alter vtmup dc = $&supply
    alter vtmdn dc = $&supply
    op
    let static = i(vout)
    set point = "$curplot"
    alter vtmup dc = 0
    alter vtmdn dc = 0
    tran 10p 150n 140n 50p
    let pumped = integ(i(vout))
    let charge = pumped[length(pumped) - 1]
    let half = supply/2
    meas tran width trig v(upb) val=$&half fall=1 targ v(upb) val=$&half rise=1
    let error = charge - {$point}.static*width
    set pulse = "$curplot"
    setplot $keep
    let errors[run] = {$pulse}.error
    let widths[run] = {$pulse}.width
    let run = run + 1
  end
end

.include measure/charge.ctl
quit
.endc

.end
