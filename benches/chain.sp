* Replica chain: rep - vbuf at the strobe against integrated pulses, best code and neighbours

.csparam supply = {vdd}

* The deck runs twice. In the first run (pulses = 0) the main pump in test mode gives its DC
* best code and Iup - Idn either side. In the second (pulses = 1) the replica runs three bits of
* the search at codes low, best and high with the main pump parked, as in the macro.
.param pulses = 0
.param low = 31
.param best = 32
.param high = 33
.param lift = 0.8
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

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

* static lines through 1 kohm: the main pump in test mode with the replica parked, then the
* replica awake and running with the main pump parked
ventrim en_trim_source 0 {pulses*vdd}
rentrim en_trim_source en_trim 1k
vmode mode_source 0 {vdd}
rmode mode_source trim_mode 1k
venrep en_rep_source 0 {pulses*vdd}
renrep en_rep_source en_rep 1k
venmain en_main_source 0 {(1 - pulses)*vdd}
renmain en_main_source en_main 1k
venreplica en_replica_source 0 {pulses*vdd}
renreplica en_replica_source en_replica 1k
vtm tm_source 0 {(1 - pulses)*vdd}
rtmup tm_source tm_up 1k
rtmdn tm_source tm_dn 1k
vhalf half_source 0 0
rhalf half_source half_r 1k
cwentrim en_trim 0 20f
cwenrep en_rep 0 20f
cwenmain en_main 0 20f
cwenreplica en_replica 0 20f
cwhalf half_r 0 20f

* Code through kit buffers. The first run steps vcode on its stops, and bit k of v(codev) is
* formed at once. The second steps each bit from low to best and high at 196 and 396 ns; a
* ramped v(codev) would carry the floor steps into the time step and stall a tight run.
vcode codev 0 {(1 - pulses)*32}
bcode0 code0_dc 0 v = {vdd} * (floor(v(codev)/1 + 1e-3) - 2*floor(v(codev)/2 + 1e-3))
bcode1 code1_dc 0 v = {vdd} * (floor(v(codev)/2 + 1e-3) - 2*floor(v(codev)/4 + 1e-3))
bcode2 code2_dc 0 v = {vdd} * (floor(v(codev)/4 + 1e-3) - 2*floor(v(codev)/8 + 1e-3))
bcode3 code3_dc 0 v = {vdd} * (floor(v(codev)/8 + 1e-3) - 2*floor(v(codev)/16 + 1e-3))
bcode4 code4_dc 0 v = {vdd} * (floor(v(codev)/16 + 1e-3) - 2*floor(v(codev)/32 + 1e-3))
bcode5 code5_dc 0 v = {vdd} * (floor(v(codev)/32 + 1e-3) - 2*floor(v(codev)/64 + 1e-3))
vcode0_run code0_source code0_dc pwl(0 {pulses*vdd*bit(low, 0)} 196n {pulses*vdd*bit(low, 0)} 196.1n {pulses*vdd*bit(best, 0)} 396n {pulses*vdd*bit(best, 0)} 396.1n {pulses*vdd*bit(high, 0)})
vcode1_run code1_source code1_dc pwl(0 {pulses*vdd*bit(low, 1)} 196n {pulses*vdd*bit(low, 1)} 196.1n {pulses*vdd*bit(best, 1)} 396n {pulses*vdd*bit(best, 1)} 396.1n {pulses*vdd*bit(high, 1)})
vcode2_run code2_source code2_dc pwl(0 {pulses*vdd*bit(low, 2)} 196n {pulses*vdd*bit(low, 2)} 196.1n {pulses*vdd*bit(best, 2)} 396n {pulses*vdd*bit(best, 2)} 396.1n {pulses*vdd*bit(high, 2)})
vcode3_run code3_source code3_dc pwl(0 {pulses*vdd*bit(low, 3)} 196n {pulses*vdd*bit(low, 3)} 196.1n {pulses*vdd*bit(best, 3)} 396n {pulses*vdd*bit(best, 3)} 396.1n {pulses*vdd*bit(high, 3)})
vcode4_run code4_source code4_dc pwl(0 {pulses*vdd*bit(low, 4)} 196n {pulses*vdd*bit(low, 4)} 196.1n {pulses*vdd*bit(best, 4)} 396n {pulses*vdd*bit(best, 4)} 396.1n {pulses*vdd*bit(high, 4)})
vcode5_run code5_source code5_dc pwl(0 {pulses*vdd*bit(low, 5)} 196n {pulses*vdd*bit(low, 5)} 196.1n {pulses*vdd*bit(best, 5)} 396n {pulses*vdd*bit(best, 5)} 396.1n {pulses*vdd*bit(high, 5)})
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

* in-phase clocks through 1 kohm with 100 ps edges, in the second run only
vref ref_source 0 pulse(0 {pulses*vdd} 1n 100p 100p 4.9n 10n)
rref ref_source ref 1k
vfb fb_source 0 pulse(0 {pulses*vdd} 1n 100p 100p 4.9n 10n)
rfb fb_source fb 1k

* Logic lines through kit buffers, on falling reference edges as the search moves them: three
* bits of 3 precharge cycles, 16 pulses and a strobe. Releases at 26, 226 and 426 ns, strobes
* at 186, 386 and 586 ns.
vprech prech_source 0 pwl(0 0 0.5n 0 0.6n {pulses*vdd} 26n {pulses*vdd} 26.1n 0
+ 196n 0 196.1n {pulses*vdd} 226n {pulses*vdd} 226.1n 0 396n 0 396.1n {pulses*vdd} 426n {pulses*vdd} 426.1n 0)
xbprech prech_source 0 0 vdd vdd prech sky130_fd_sc_hd__buf_2
vstrobe strobe_source 0 pwl(0 0 186n 0 186.1n {pulses*vdd} 191n {pulses*vdd} 191.1n 0
+ 386n 0 386.1n {pulses*vdd} 391n {pulses*vdd} 391.1n 0 586n 0 586.1n {pulses*vdd})
xbstrobe strobe_source 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
cwprech prech 0 20f
cwstrobe strobe 0 20f

* Start where the pumps run: in the first run the main pump in test mode, its on gates lifted
* about 0.8 vdd above the dump and the off gates at it; in the second the replica between two
* pulses. The parked pump's gates sit at ground. An operating point alone leaves every gate off.
.ic v(xpfd.q_up)=0 v(xpfd.q_dn)=0 v(rep)=0.9
.ic v(xcore.xmain.gup_out)={(1 - pulses)*(0.9 + lift*vdd)} v(xcore.xmain.gdn_out)={(1 - pulses)*(0.9 + lift*vdd)}
+ v(xcore.xmain.gup_dump)={(1 - pulses)*0.9} v(xcore.xmain.gdn_dump)={(1 - pulses)*0.9}
.ic v(xcore.xrep.gup_out)={pulses*0.9} v(xcore.xrep.gdn_out)={pulses*0.9}
+ v(xcore.xrep.gup_dump)={pulses*(0.9 + lift*vdd)} v(xcore.xrep.gdn_dump)={pulses*(0.9 + lift*vdd)}

.save v(vdd) v(rep) v(vbuf) v(cmp) i(vout)

.control
set num_threads=1
set keep = "$curplot"

* first run: the DC best code, then Iup - Idn at it and either side
echo "chain: DC currents"
option reltol=1e-4
let dwell = 50n
let read_span = 5n
stop when time > 40n
tran 10p 1u 0 1n
.include measure/bestcode.ctl
let code_best = $best_code
let code_low = code_best - 1
let code_high = code_best + 1
foreach side low best high
  let code = code_$side
  set code = "$&code"
  if probe_ends[code] < 0
    alter vcode dc = $code
    delete all
    let until = time[length(time) - 1] + dwell
    stop when time > $&until
    resume
    let probe_ends[code] = time[length(time) - 1]
  end
  let read_to = probe_ends[code]
  let read_from = read_to - read_span
  meas tran current avg i(vout) from=$&read_from to=$&read_to > /dev/null
  let current_$side = current
  set code_$side = $code
end
set dc_run = "$curplot"
setplot $keep
foreach side low best high
  let current_$side = {$dc_run}.current_$side
end

* second run: three bits of the search at the three codes
echo "chain: bits at codes" $code_low $code_best $code_high
alterparam low=$code_low
alterparam best=$code_best
alterparam high=$code_high
alterparam pulses=1
reset
* Default trtol and a 1 ns step limit. Against a run of the first bit at reltol 1e-5, trtol 0.3
* and abstol, vntol and chgtol ten times tighter, rep - vbuf after 16 pulses reads 23.39 against
* 24.03 mV, 0.07 of a code's signal (trtol 3 with a 0.5 ns limit gave 23.68 mV).
option reltol=1e-4
tran 10p 592n 0 1n
set run = "$curplot"
setplot $keep
let release_low = 26n
let release_best = 226n
let release_high = 426n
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
