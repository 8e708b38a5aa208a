* Mismatch breakdown of the replica's decision, one draw a run

.csparam supply = {vdd}
.option reltol=1e-4

* supply and the 10 uA reference
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u

* bias block and pump core
.include fixture/pumps.inc

* PFD, with the search logic's clock input on ref
xpfd vdd 0 ref fb trim_mode en_rep tm_up tm_dn ibn_dly clk up upb dn dnb rup_pfd rupb_pfd rdn_pfd rdnb_pfd pfd
xclock clk 0 0 vdd vdd clock sky130_fd_sc_hd__clkbuf_1

* Steer the replica for its DC reads. With en_rep low the PFD parks its four gates at known
* rails, and these sources move them to both currents into rep. They are 0 V in every transient.
vforce_rup rup rup_pfd 0
vforce_rupb rupb rupb_pfd 0
vforce_rdn rdn rdn_pfd 0
vforce_rdnb rdnb rdnb_pfd 0

* replica node, buffer and comparator as in the macro
xrepnode vdd 0 rep vbuf prech en_trim repnode
xbuffer vdd 0 cpout vbuf ibn_buf en_trim buffer
xcomparator vdd 0 rep vbuf strobe ibn_cmp en_trim cmp comparator
xcmpin cmp 0 0 vdd vdd cmp_logic sky130_fd_sc_hd__buf_1
cwcmp cmp 0 20f

* main output held at 0.9 V; replica output through an ammeter onto rep
vout cpout 0 0.9
vrepi rep_pump rep 0

* hold rep at 0.9 V through a bench switch for the DC and pulse reads
vhold hold 0 0.9
vholdon hold_on 0 pwl(0 1 4n 1 4.1n 0)
shold rep hold hold_on 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* static lines, altered between the analyses
vmode trim_mode 0 {vdd}
venrep en_rep 0 0
vtmup tm_up 0 {vdd}
vtmdn tm_dn 0 {vdd}
vboost boost 0 {vdd}
vhalf half_r 0 0

* code from one source: bit k of v(codev)
vcode codev 0 32
bcode0 code0 0 v = {vdd} * (floor(v(codev)/1 + 1e-3) - 2*floor(v(codev)/2 + 1e-3))
bcode1 code1 0 v = {vdd} * (floor(v(codev)/2 + 1e-3) - 2*floor(v(codev)/4 + 1e-3))
bcode2 code2 0 v = {vdd} * (floor(v(codev)/4 + 1e-3) - 2*floor(v(codev)/8 + 1e-3))
bcode3 code3 0 v = {vdd} * (floor(v(codev)/8 + 1e-3) - 2*floor(v(codev)/16 + 1e-3))
bcode4 code4 0 v = {vdd} * (floor(v(codev)/16 + 1e-3) - 2*floor(v(codev)/32 + 1e-3))
bcode5 code5 0 v = {vdd} * (floor(v(codev)/32 + 1e-3) - 2*floor(v(codev)/64 + 1e-3))

* in-phase clocks through 1 kohm with 100 ps edges
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref ref_source ref 1k
vfb fb_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rfb fb_source fb 1k

* logic lines through kit buffers with 100 ps edges: awake from the start, precharge from
* 5 to 45 ns, strobes every 10 ns from 105 ns
ventrim en_trim_source 0 {vdd}
xbentrim en_trim_source 0 0 vdd vdd en_trim sky130_fd_sc_hd__buf_2
vprech prech_source 0 pwl(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0)
xbprech prech_source 0 0 vdd vdd prech sky130_fd_sc_hd__buf_2
vstrobe strobe_source 0 pulse(0 {vdd} 105n 100p 100p 4.9n 10n)
xbstrobe strobe_source 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
cwentrim en_trim 0 20f
cwprech prech 0 20f
cwstrobe strobe 0 20f

* 0.8 fC onto rep from 70 to 90 ns, to weigh the node
ical 0 rep pwl(0 0 70n 0 70.1n 40n 90n 40n 90.1n 0)

* Offset search: from 100 ns a current into rep pushes against the comparator's last
* decision, 1.8 mV a strobe at first and shrinking with a 50 ns time constant to a floor of
* 0.1 mV, so rep - vbuf dithers ever closer about the offset. The floor keeps it crossing
* both thresholds of a comparator with hysteresis. The source is the measurement, not a block.
vsearch search 0 pwl(0 0 100n 0 100.1n 1)
bsearch 0 rep i = v(search) * 40n * (exp(-max(time - 100n, 0)/50n) + 0.06) * (1 - 2*v(cmp)/{vdd})

.save v(vdd) v(rep) v(vbuf) v(cmp) v(up) v(upb) v(dn) v(dnb) v(rup) v(rupb) v(rdn) v(rdnb)
+ i(vout) i(vrepi)

.control
set num_threads=1
set keep = "$curplot"

* DC: main through its test mode, replica through the forcing sources, rep held
echo "mismatch: DC currents"
option reltol=1e-5
alter vforce_rup dc = $&supply
alter vforce_rupb dc = -$&supply
alter vforce_rdn dc = $&supply
alter vforce_rdnb dc = -$&supply
.include measure/bestcode.ctl
setplot $keep
let best_code = $best_code

* DC currents at the best code and at 32; the replica decides with its half cell off
foreach code $best_code 32
  alter vcode dc = $code
  alter vhalf dc = 0
  op
  let main_$code = i(vout)
  let rep_$code = i(vrepi)
  set point = "$curplot"
  setplot $keep
  let main_dc_$code = {$point}.main_$code
  let rep_dc_$code = {$point}.rep_$code
end
alter vcode dc = $best_code
alter vhalf dc = $&supply
op
let full = i(vrepi)
set point = "$curplot"
setplot $keep
let rep_full = {$point}.full
let main_best = main_dc_$best_code
let rep_best = rep_dc_$best_code
let main_32 = main_dc_32
let rep_32 = rep_dc_32

* trim pulses in periodic steady state at the best code, outputs held
* The charge a cycle is a small difference of two 40 fC integrals. At the default trtol of 7
* it came out 0.08 fC off a run at ten times tighter tolerances; at trtol 1 it agrees
* within 0.005 fC.
echo "mismatch: trim pulses at code" $best_code
option reltol=1e-4 trtol=1
alter vhalf dc = 0
alter vforce_rup dc = 0
alter vforce_rupb dc = 0
alter vforce_rdn dc = 0
alter vforce_rdnb dc = 0
alter vtmup dc = 0
alter vtmdn dc = 0
alter venrep dc = $&supply
alter @vholdon[pwl] = [ 0 1 1u 1 ]
alter @vstrobe[pulse] = [ 0 0 105n 100p 100p 4.9n 10n ]
alter @vsearch[pwl] = [ 0 0 1u 0 ]
let pulse_from = 120n
let pulse_period = 10n
tran 10p 130n 110n 50p
.include measure/pulse.ctl
set point = "$curplot"
setplot $keep
foreach name main_up_width main_dn_width rep_up_width rep_dn_width main_charge rep_charge rep_charge_drift
  let $name = {$point}.$name
end

* release, weighing and offset search, clocks still and the replica parked
echo "mismatch: release and offset search"
alter venrep dc = 0
alter vtmup dc = $&supply
alter vtmdn dc = $&supply
alter @vref[pulse] = [ 0 0 1n 100p 100p 4.9n 10n ]
alter @vfb[pulse] = [ 0 0 1n 100p 100p 4.9n 10n ]
alter @vholdon[pwl] = [ 0 1 4n 1 4.1n 0 ]
alter @vstrobe[pulse] = [ 0 $&supply 105n 100p 100p 4.9n 10n ]
alter @vsearch[pwl] = [ 0 0 100n 0 100.1n 1 ]
let release_read = 65n
let cal_charge = 0.8f
let cal_read = 95n
let search_from = 205n
let search_to = 305n
tran 0.1n 305n 0 0.5n
.include measure/release.ctl
set point = "$curplot"
setplot $keep
foreach name release node_cap offset hysteresis
  let $name = {$point}.$name
end

.include measure/mismatch.ctl
quit
.endc

.end
