* Buffer loop gain, loaded by the replica node and by the comparator alone

vdd vdd 0 {vdd}
vsup1 vsup1 0 {vdd}
vsup2 vsup2 0 {vdd}

* static logic levels through kit buffers
xben vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbtr vdd 0 0 vdd vdd entrim sky130_fd_sc_hd__buf_2
xbpr1 vdd 0 0 vdd vdd prech1 sky130_fd_sc_hd__buf_2
xbpr2 0 0 0 vdd vdd prech2 sky130_fd_sc_hd__buf_2
xbst 0 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* Drive the input. The loop closes inside the buffer, so its gain is taken as H/(1-H),
* which agreed within 3 degrees with a copy broken by a large L and C.
vin in 0 0.9 ac 1

* bias currents
ib1 vdd ibn1 5u
ic1 vdd icn1 5u
ib2 vdd ibn2 5u
ic2 vdd icn2 5u

* load 1: precharge switch closed onto the replica node
xbuf1 vsup1 0 in vbuf1 ibn1 en buffer
xrep1 vdd 0 rep1 vbuf1 prech1 entrim repnode
xcmp1 vdd 0 rep1 vbuf1 strobe icn1 en cmp1 comparator
cdrain1 rep1 0 15f

* An operating point can't hold the bootstrap charge, so the switch gate is held at
* vbuf + 0.8 vdd, the level that the precharge transient reaches.
eboot boot 0 vbuf1 0 1
vboot xrep1.gate boot {0.8*vdd}

* load 2: comparator alone, switch open
xbuf2 vsup2 0 in vbuf2 ibn2 en buffer
xrep2 vdd 0 rep2 vbuf2 prech2 entrim repnode
xcmp2 vdd 0 rep2 vbuf2 strobe icn2 en cmp2 comparator
cdrain2 rep2 0 15f

.control
set num_threads=1
op
let idd_ua = -1e6*i(vsup1)
print idd_ua
ac dec 50 10k 3g

* loop gain and margin at each load
let h1 = v(vbuf1)/v(in)
let t1 = h1/(1-h1)
let mag1 = db(t1)
let ph1 = 180 + 180/pi*cph(t1)
meas ac ugf1 when mag1=0
meas ac pm1 find ph1 at=ugf1
let h2 = v(vbuf2)/v(in)
let t2 = h2/(1-h2)
let mag2 = db(t2)
let ph2 = 180 + 180/pi*cph(t2)
meas ac ugf2 when mag2=0
meas ac pm2 find ph2 at=ugf2
meas ac a0_db find mag1 at=10k

* print each load's figures under one name
let pm_deg = pm1
let gbw_mhz = ugf1/1e6
print pm_deg gbw_mhz
let pm_deg = pm2
let gbw_mhz = ugf2/1e6
print pm_deg gbw_mhz
.endc

.end
