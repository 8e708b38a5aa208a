* A comparator that rises in the search window and never falls must fail
* expect failure

vdd vdd 0 1.8
vbuf vbuf 0 0.9

* 0.3 mV above vbuf after release, 4 mV higher after the calibration charge, then a
* dither of 0.1 mV about 0.5 mV below vbuf
vrep rep 0 pwl(0 0.9003 70n 0.9003 90n 0.9043 100n 0.9043 150n 0.8995 305n 0.89955 310n 0.89945
+ 315n 0.89955 320n 0.89945 325n 0.89955 330n 0.89945 335n 0.89955 340n 0.89945 345n 0.89955
+ 350n 0.89945 355n 0.89955)

* cmp rising at each peak of the dither and falling at each trough
vcmp cmp 0 pwl(0 0 330n 0 330.1n 1.8)

.control
let release_read = 65n
let cal_charge = 0.8f
let cal_read = 95n
let search_from = 305n
let search_to = 355n
tran 0.1n 355n
.include ../../benches/measure/release.ctl
let release_mv = 1e3*release
let node_ff = 1e15*node_cap
let offset_mv = 1e3*offset
let hysteresis_mv = 1e3*hysteresis
print release_mv node_ff offset_mv hysteresis_mv
quit 0
.endc
.end
