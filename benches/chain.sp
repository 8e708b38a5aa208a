* Replica chain: rep - vbuf at the strobe against integrated pulses, best code and neighbours

.csparam supply = {vdd}

* supply and the 10 uA reference
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u

* bias block and pump core
.include fixture/pumps.inc

* PFD in trim mode, with the search logic's clock input on ref
xpfd vdd 0 ref fb trim_mode en_rep tm_up tm_dn ibn_dly clk up upb dn dnb rup rupb rdn rdnb pfd
xclock clk 0 0 vdd vdd clock sky130_fd_sc_hd__clkbuf_1

* replica node, buffer and comparator as in the macro, the replica pumping onto rep
vrepwire rep_pump rep 0
xrepnode vdd 0 rep vbuf prech en_trim repnode
xbuffer vdd 0 cpout vbuf ibn_buf en_trim buffer
xcomparator vdd 0 rep vbuf strobe ibn_cmp en_trim cmp comparator
xcmpin cmp 0 0 vdd vdd cmp_logic sky130_fd_sc_hd__buf_1
cwcmp cmp 0 20f

* main output held at 0.9 V
vout cpout 0 0.9

* static lines; the DC reads use the main pump's test mode with the replica parked
vmode trim_mode 0 {vdd}
venrep en_rep 0 {vdd}
vtmup tm_up 0 0
vtmdn tm_dn 0 0
vboost boost 0 {vdd}
vhalf half_r 0 0

* code through kit buffers, bit k of v(codev)
vcode codev 0 dc 32 pwl(0 32 1u 32)
bcode0 code0_source 0 v = {vdd} * (floor(v(codev)/1 + 1e-3) - 2*floor(v(codev)/2 + 1e-3))
bcode1 code1_source 0 v = {vdd} * (floor(v(codev)/2 + 1e-3) - 2*floor(v(codev)/4 + 1e-3))
bcode2 code2_source 0 v = {vdd} * (floor(v(codev)/4 + 1e-3) - 2*floor(v(codev)/8 + 1e-3))
bcode3 code3_source 0 v = {vdd} * (floor(v(codev)/8 + 1e-3) - 2*floor(v(codev)/16 + 1e-3))
bcode4 code4_source 0 v = {vdd} * (floor(v(codev)/16 + 1e-3) - 2*floor(v(codev)/32 + 1e-3))
bcode5 code5_source 0 v = {vdd} * (floor(v(codev)/32 + 1e-3) - 2*floor(v(codev)/64 + 1e-3))
xbcode0 code0_source 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbcode1 code1_source 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbcode2 code2_source 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbcode3 code3_source 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbcode4 code4_source 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xbcode5 code5_source 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
cwcode0 code0 0 20f
cwcode1 code1 0 20f
cwcode2 code2 0 20f
cwcode3 code3 0 20f
cwcode4 code4 0 20f
cwcode5 code5 0 20f

* in-phase clocks through 1 kohm with 100 ps edges
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref ref_source ref 1k
vfb fb_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rfb fb_source fb 1k

* Logic lines through kit buffers, on falling reference edges as the search moves them:
* three bits of 3 precharge cycles, 16 pulses and a strobe, the first after 6 more cycles of
* pumping. Releases at 96, 296 and 496 ns, strobes at 256, 456 and 656 ns, code steps at
* 266 and 466 ns.
ventrim en_trim_source 0 {vdd}
xbentrim en_trim_source 0 0 vdd vdd en_trim sky130_fd_sc_hd__buf_2
vprech prech_source 0 pwl(0 0 66n 0 66.1n {vdd} 96n {vdd} 96.1n 0
+ 266n 0 266.1n {vdd} 296n {vdd} 296.1n 0 466n 0 466.1n {vdd} 496n {vdd} 496.1n 0)
xbprech prech_source 0 0 vdd vdd prech sky130_fd_sc_hd__buf_2
vstrobe strobe_source 0 pwl(0 0 256n 0 256.1n {vdd} 266n {vdd} 266.1n 0
+ 456n 0 456.1n {vdd} 466n {vdd} 466.1n 0 656n 0 656.1n {vdd})
xbstrobe strobe_source 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
cwentrim en_trim 0 20f
cwprech prech 0 20f
cwstrobe strobe 0 20f

* rep starts at the main pump's output, as the wake leaves it
.nodeset v(rep)=0.9
.ic v(rep)=0.9

.save v(vdd) v(rep) v(vbuf) v(cmp) i(vout)

.control
set num_threads=1
set keep = "$curplot"

* DC best code and the main pump's mismatch at it and either side
echo "chain: DC currents"
option reltol=1e-5
alter venrep dc = 0
alter vtmup dc = $&supply
alter vtmdn dc = $&supply
.include measure/bestcode.ctl
setplot $keep
let code_best = $best_code
let code_low = code_best - 1
let code_high = code_best + 1
foreach side low best high
  let code = code_$side
  set code = "$&code"
  alter vcode dc = $code
  op
  let current = i(vout)
  set point = "$curplot"
  setplot $keep
  let current_$side = {$point}.current
  set code_$side = $code
end

* three bits of the search at the three codes
* A cycle's charge is a small difference of two 40 fC integrals, so the run holds trtol at 1.
echo "chain: bits at codes" $code_low $code_best $code_high
option reltol=1e-4 trtol=1
alter venrep dc = $&supply
alter vtmup dc = 0
alter vtmdn dc = 0
alter vcode dc = $code_low
alter @vcode[pwl] = [ 0 $code_low 266n $code_low 266.1n $code_best 466n $code_best 466.1n $code_high 1u $code_high ]
tran 0.1n 662n 0 50p
set run = "$curplot"
setplot $keep
let release_low = 96n
let release_best = 296n
let release_high = 496n
foreach side low best high
  let release_at = release_$side
  setplot $run
  .include measure/chaincode.ctl
  setplot $keep
  let signal_$side = {$run}.signal
  let decision_$side = {$run}.decision
end

* trajectories in mV, for the record
foreach side low best high
  let trace = 1e3*signal_$side
  echo "chain: $side code, rep - vbuf after 0 to 16 pulses (mV):" $&trace
end

.include measure/chain.ctl
quit
.endc

.end
