* A comparator output between the rails after the strobe must fail
* expect failure

vdd vdd 0 1.8
vbuf vbuf 0 0.9
vrep rep 0 pwl(0 0.899 102n 0.8990 104n 0.9010 112n 0.9010 114n 0.9030 122n 0.9030 
+ 124n 0.9050 132n 0.9050 134n 0.9070 142n 0.9070 144n 0.9090 152n 0.9090 154n 0.9110 
+ 162n 0.9110 164n 0.9130 172n 0.9130 174n 0.9150 182n 0.9150 184n 0.9170 192n 0.9170 
+ 194n 0.9190 202n 0.9190 204n 0.9210 212n 0.9210 214n 0.9230 222n 0.9230 224n 0.9250 
+ 232n 0.9250 234n 0.9270 242n 0.9270 244n 0.9290 252n 0.9290 254n 0.9310)

* cmp rises 2 ns after the strobe at 256 ns
vcmp cmp 0 pwl(0 0 258n 0 258.1n 0.9)

.control
let release_at = 96n
tran 0.1n 264n
.include ../../benches/measure/chaincode.ctl
let first_mv = 1e3*signal[0]
let eighth_mv = 1e3*signal[8]
let last_mv = 1e3*signal[16]
print first_mv eighth_mv last_mv decision
quit 0
.endc
.end
