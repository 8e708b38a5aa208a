* Precharge of the replica node from either end of its range, and release

vdd vdd 0 {vdd}
vrepsup repsup 0 {vdd}
.model dclamp d

* logic through kit buffers with 100 ps edges, prech high for three cycles from 125 ns
ven enp 0 pwl(0 0 5n 0 5.1n {vdd})
xben enp 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbtr vdd 0 0 vdd vdd entrim sky130_fd_sc_hd__buf_2
vpr prp 0 pwl(0 0 125n 0 125.1n {vdd} 155n {vdd} 155.1n 0)
xbpr prp 0 0 vdd vdd prech sky130_fd_sc_hd__buf_2
vst strobe 0 0

* main pump output through 1 kohm
vin ins 0 0.9

* replica node starting at 0.35 V
rina ins ina 1k
iba vdd ibna 5u
dba ibna vdd dclamp
ica vdd icna 5u
dca icna vdd dclamp
xbufa vdd 0 ina vbufa ibna en buffer
xrepa repsup 0 repa vbufa prech entrim repnode
xcmpa vdd 0 repa vbufa strobe icna en cmpa comparator
cdraina repa 0 15f

* replica node starting at 1.45 V
rinb ins inb 1k
ibb vdd ibnb 5u
dbb ibnb vdd dclamp
icb vdd icnb 5u
dcb icnb vdd dclamp
xbufb vdd 0 inb vbufb ibnb en buffer
xrepb vdd 0 repb vbufb prech entrim repnode
xcmpb vdd 0 repb vbufb strobe icnb en cmpb comparator
cdrainb repb 0 15f

.ic v(repa)=0.35 v(repb)=1.45

.control
set num_threads=1
tran 0.1n 330n
let erra = v(repa)-v(vbufa)
let errb = v(repb)-v(vbufb)

* error at the end of the third cycle
meas tran ea0 find erra at=154.9n
meas tran eb0 find errb at=154.9n
let prech_err_mv = 1000*max(abs(ea0), abs(eb0))
print prech_err_mv

* Release, read 20 ns after prech falls. At 5 ns vbuf is still recovering from the
* charge that the dummy's bootstrap draws, which rep does not see.
meas tran ea1 find erra at=175n
meas tran eb1 find errb at=175n
let release_mv = 1000*max(abs(ea1-ea0), abs(eb1-eb0))
meas tran ea5 find erra at=160n
meas tran eb5 find errb at=160n
let release_5ns_mv = 1000*max(abs(ea5-ea0), abs(eb5-eb0))
print release_mv release_5ns_mv

* switch Vgs while prech is high
let vgs = v(xrepa.gate)-v(vbufa)
meas tran boot_vgs_v min vgs from=130n to=154n

* bootstrap current over one bit (3 + 16 + 1 cycles)
meas tran irep avg i(vrepsup) from=125n to=325n
let boot_ua = -1e6*irep
print boot_ua
.endc

.end
