* Mismatch breakdown of the replica's decision, one draw a run

.csparam supply = {vdd}

* The deck runs twice. In the first run (pulses = 0) both pumps start in test mode for their DC
* currents, then the replica is held between two pulses for the precharge release, the node's
* weight and the comparator's offset. In the second run (pulses = 1) the replica pumps at the
* best code with the main pump parked, as in one bit of the search: three pulses with its node
* precharged, a release at 26 ns and 16 pulses onto the free node.
.param pulses = 0
.param best = 32
.param lift = 0.8

* supply and the 10 uA reference
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u

* bias block and pump core
.include fixture/pumps.inc

* PFD in trim mode, with the search logic's clock input on ref
xpfd vdd 0 ref fb trim_mode en_rep tm_up tm_dn ibn_dly clk up upb dn dnb rup_pfd rupb_pfd rdn_pfd rdnb_pfd pfd
xclock clk 0 0 vdd vdd clock sky130_fd_sc_hd__clkbuf_1

* Force the replica's lines in the first run, on top of the four that the PFD holds low while
* en_rep is low: test mode (rup and rdn high) for the DC reads, then between two pulses (rupb
* and rdnb high) once vforce is stepped to 0. Nothing is forced in the second run.
vforce force_source 0 {(1 - pulses)*vdd}
rforce force_source force_test 1k
cforce force_test 0 50f
bforce force_idle 0 v = {(1 - pulses)*vdd} - v(force_test)
eforce_rup rup rup_pfd force_test 0 1
eforce_rdn rdn rdn_pfd force_test 0 1
eforce_rupb rupb rupb_pfd force_idle 0 1
eforce_rdnb rdnb rdnb_pfd force_idle 0 1

* replica node, buffer and comparator as in the macro, the replica pumping onto rep
vrepi rep_pump rep 0
xrepnode vdd 0 rep vbuf prech en_trim repnode
xbuffer vdd 0 cpout vbuf ibn_buf en_trim buffer
xcomparator vdd 0 rep vbuf strobe ibn_cmp en_trim cmp comparator
xcmpin cmp 0 0 vdd vdd cmp_logic sky130_fd_sc_hd__buf_1
cwcmp cmp 0 20f

* main output held at 0.9 V
vout cpout 0 0.9

* For the DC reads a bench switch holds rep at 0.9 V, as vout holds cpout.
vhold hold 0 0.9
vholdon hold_on 0 {1 - pulses}
shold rep hold hold_on 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* static lines through 1 kohm: in the first run both pumps run and the PFD drives the main
* pump; in the second the main pump is parked and the PFD drives the replica
ventrim en_trim_source 0 {vdd}
rentrim en_trim_source en_trim 1k
vmode mode_source 0 {vdd}
rmode mode_source trim_mode 1k
venrep en_rep_source 0 {pulses*vdd}
renrep en_rep_source en_rep 1k
venmain en_main_source 0 {(1 - pulses)*vdd}
renmain en_main_source en_main 1k
venreplica en_replica_source 0 {vdd}
renreplica en_replica_source en_replica 1k
cwentrim en_trim 0 20f
cwenrep en_rep 0 20f
cwenmain en_main 0 20f
cwenreplica en_replica 0 20f

* test mode and the replica's half cell, switched on the first run's stops
vtm tm_source 0 {(1 - pulses)*vdd}
xbtm tm_source 0 0 vdd vdd tm_up sky130_fd_sc_hd__buf_2
rtm tm_up tm_dn 10
vhalf half_source 0 0
rhalf half_source half_r 1k
cwhalf half_r 0 20f

* code from one source through 1 kohm: bit k of v(codev)
vcode codev 0 {best}
bcode0 code0_source 0 v = {vdd} * (floor(v(codev)/1 + 1e-3) - 2*floor(v(codev)/2 + 1e-3))
bcode1 code1_source 0 v = {vdd} * (floor(v(codev)/2 + 1e-3) - 2*floor(v(codev)/4 + 1e-3))
bcode2 code2_source 0 v = {vdd} * (floor(v(codev)/4 + 1e-3) - 2*floor(v(codev)/8 + 1e-3))
bcode3 code3_source 0 v = {vdd} * (floor(v(codev)/8 + 1e-3) - 2*floor(v(codev)/16 + 1e-3))
bcode4 code4_source 0 v = {vdd} * (floor(v(codev)/16 + 1e-3) - 2*floor(v(codev)/32 + 1e-3))
bcode5 code5_source 0 v = {vdd} * (floor(v(codev)/32 + 1e-3) - 2*floor(v(codev)/64 + 1e-3))
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rcode5 code5_source code5 1k
cwcode0 code0 0 20f
cwcode1 code1 0 20f
cwcode2 code2 0 20f
cwcode3 code3 0 20f
cwcode4 code4 0 20f
cwcode5 code5 0 20f

* in-phase clocks through 1 kohm with 100 ps edges, in the second run only
vclock clock_source 0 pulse(0 {pulses*vdd} 1n 100p 100p 4.9n 10n)
rref clock_source ref 1k
rfb clock_source fb 1k

* precharge through a kit buffer, switched on the first run's stops and timed in the second
vprech prech_hold 0 0
vprech_run prech_source prech_hold pwl(0 {pulses*vdd} 25.9n {pulses*vdd} 26n 0)
xbprech prech_source 0 0 vdd vdd prech sky130_fd_sc_hd__buf_2
cwprech prech 0 20f

* strobes every 10 ns through a kit buffer while vstrobe is 1
vstrobe_pulse strobe_pulse 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
vstrobe strobe_on 0 0
bstrobe strobe_source 0 v = v(strobe_pulse) * v(strobe_on)
xbstrobe strobe_source 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
cwstrobe strobe 0 20f

* 160 nA onto rep for 5 ns (0.8 fC) to weigh the node, switched on stops
ical 0 rep 0

* Offset search: from search_start a current into rep pushes against the comparator's last
* decision, 1.7 mV a strobe on the 0.30 pF node at first and shrinking with a 30 ns time
* constant to a floor of 0.33 mV, so rep - vbuf dithers ever closer about the offset. The floor
* keeps it crossing both thresholds of a comparator with 1.4 to 2.8 mV of hysteresis within the
* last 10 strobes. The source is the measurement, not a block.
vsearch search 0 0
vsearch_start search_start 0 0
bsearch 0 rep i = v(search) * 40n * (exp(-max(time - v(search_start), 0)/30n) + 0.25) * (1 - 2*v(cmp)/{vdd})

* Start where the pumps run. In the first run both are in test mode, their on gates lifted about
* 0.8 vdd above the dump and the off gates at it; in the second the replica sits between two
* pulses and the main pump is parked. An operating point alone leaves every gate off.
.ic v(xpfd.q_up)=0 v(xpfd.q_dn)=0 v(rep)=0.9
.ic v(xcore.xmain.gup_out)={(1 - pulses)*(0.9 + lift*vdd)} v(xcore.xmain.gdn_out)={(1 - pulses)*(0.9 + lift*vdd)}
+ v(xcore.xmain.gup_dump)={(1 - pulses)*0.9} v(xcore.xmain.gdn_dump)={(1 - pulses)*0.9}
.ic v(xcore.xrep.gup_out)={0.9 + (1 - pulses)*lift*vdd} v(xcore.xrep.gdn_out)={0.9 + (1 - pulses)*lift*vdd}
+ v(xcore.xrep.gup_dump)={0.9 + pulses*lift*vdd} v(xcore.xrep.gdn_dump)={0.9 + pulses*lift*vdd}

.save v(vdd) v(rep) v(vbuf) v(cmp) v(rup) v(rupb) v(rdn) v(rdnb) v(xcore.dump_r) i(vout) i(vrepi)

.control
set num_threads=1
set keep = "$curplot"

* first run: code 32 settles within 1 nA in 20 ns of the start, then the best code is searched
* A code step on the drawn core settles over hundreds of ns, but 50 ns leaves both currents
* within 3 nA and their difference within 1 nA of a read 400 ns later.
* Against a run at reltol 1e-5, trtol 0.7 and abstol, vntol and chgtol ten times tighter,
* reltol 1e-5 alone gives the offset, hysteresis and release within 0.001 mV. At reltol 1e-4
* the DC currents agree as well, but the offset search ends 0.38 mV away (hysteresis 1.48
* against 2.81 mV), because the latch's memory of its last decision is not resolved.
echo "mismatch: DC currents"
option reltol=1e-5
let dwell = 50n
let read_span = 5n
stop when time > 40n
tran 10p 1u 0 1n
.include measure/bestcode.ctl

* both pumps and the replica's follower at the best code and at 32, from the search's reads
foreach code $best_code 32
  let read_to = probe_ends[$code]
  let read_from = read_to - read_span
  meas tran main_at avg i(vout) from=$&read_from to=$&read_to > /dev/null
  meas tran rep_at avg i(vrepi) from=$&read_from to=$&read_to > /dev/null
  let main_$code = main_at
  let rep_$code = rep_at
end
let follower = v(xcore.dump_r) - v(rep)
let read_to = probe_ends[$best_code]
let read_from = read_to - read_span
meas tran rep_follower avg follower from=$&read_from to=$&read_to > /dev/null

* the replica at the best code with its half cell on, as in the main pump
alter vcode dc = $best_code
alter vhalf dc = $&supply
delete all
let until = time[length(time) - 1] + dwell
stop when time > $&until
resume
let read_to = time[length(time) - 1]
let read_from = read_to - read_span
meas tran rep_full avg i(vrepi) from=$&read_from to=$&read_to > /dev/null

* hold the replica between two pulses, free its node and precharge it for three cycles
echo "mismatch: release and offset search"
alter vhalf dc = 0
alter vforce dc = 0
alter vholdon dc = 0
alter vprech dc = $&supply
let until = time[length(time) - 1] + 30n
delete all
stop when time > $&until
resume

* release, weigh the node 21 to 26 ns later and start the offset search at 30 ns
alter vprech dc = 0
let release_at = time[length(time) - 1]
let release_read = release_at + 20n
let cal_charge = 0.8f
let cal_read = release_at + 28n
let until = release_at + 21n
delete all
stop when time > $&until
resume
alter ical dc = 160n
let until = release_at + 26n
delete all
stop when time > $&until
resume
alter ical dc = 0
let until = release_at + 30n
delete all
stop when time > $&until
resume
let search_start = time[length(time) - 1]
alter vsearch_start dc = $&search_start
alter vsearch dc = 1
alter vstrobe dc = 1
let search_from = search_start + 130n
let search_to = search_start + 230n
delete all
stop when time > $&search_to
resume
.include measure/release.ctl
let leak_from = release_at + 10n
meas tran rep_leak avg i(vrepi) from=$&leak_from to=$&release_read > /dev/null

* keep the first run's figures
set first_run = "$curplot"
setplot $keep
let best_code = $best_code
foreach name main_$best_code main_32 rep_$best_code rep_32 rep_full rep_follower release node_cap offset hysteresis rep_leak
  let $name = {$first_run}.$name
end
let main_best = main_$best_code
let rep_best = rep_$best_code

* Second run: one bit of the search. The dump follower falls behind rep as the node ramps, and
* the charge a pulse grows with that lag, so the figure is the mean over the 16 pulses after the
* release, read as pulses 9 to 16 against pulses 1 to 8.
echo "mismatch: trim pulses of the replica at code" $best_code
alterparam best=$best_code
alterparam pulses=1
reset
* Against the same tight run (trtol 0.3 here) the charge a pulse is 0.001 fC off and the
* width skew 0.04 ps. Trtol 3 with a 0.5 ns step limit was 0.008 fC off at 1.4 times the time.
option reltol=1e-4
tran 10p 190n 0 1n
let pulse_from = 110n
let pulse_period = 10n
let pulse_cycles = 8
set up_line = rup
set dn_line = rdn
set ammeter = vrepi
.include measure/pulse.ctl
set second_run = "$curplot"
setplot $keep
let rep_up_width = {$second_run}.up_width
let rep_dn_width = {$second_run}.dn_width
let rep_charge = {$second_run}.charge - {$second_run}.charge_drift/2
let rep_charge_drift = {$second_run}.charge_drift

let rep_follower_mv = 1e3*rep_follower
let rep_leak_na = 1e9*rep_leak
print rep_follower_mv rep_leak_na
.include measure/mismatch.ctl
quit
.endc

.end
