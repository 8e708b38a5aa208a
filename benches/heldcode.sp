* Main pump's test-mode mismatch with the code of 27 C, 1.8 V held at the ends of supply and temperature

.include fixture/pump_test.inc
.include fixture/pump_lines.inc
vout out 0 0.9

* A part is trimmed once and its code is then held (doc/trim_proc.md). This bench finds the
* code whose Iup - Idn is nearest zero at 27 C and 1.8 V, as a production trim would, on the
* corner's transistors, resistors and capacitors; it then holds that code and reads Iup - Idn at
* 1.62 and 1.98 V, -20 and 110 C. Supply and temperature are the bench's own: the corner's are
* replaced. Both steering pairs sit on out (tm_up and tm_dn), so i(vout) is Iup - Idn.
.param code=32

* code from one source through 1 kohm: bit k of v(codev)
vcode codev 0 {code}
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

.option method=gear reltol=1e-5
.save i(vout) v(vbp) v(vbn)

.control
set num_threads=1
set keep = "$curplot"

* trim condition: the best code from code 32, each code held for dwell and read over its last
* read_span. With the gates started by the fixture, a code settles within 1 nA in 50 ns (the
* mismatch bench's reads). A run with a 5 us start and reads at 5 us, at tt and ss_cold, gave
* the same held and trim-condition figures as this one to within 0.0001 %.
echo "heldcode: trim at 27 C, 1.8 V"
alterparam vdd=1.8
alterparam code=32
reset
option temp=27
let dwell = 200n
let read_span = 20n
stop when time > 200n
tran 0.1n 5u 0 1n
.include measure/bestcode.ctl
let trim_current = current_low
if best_code = high
  let trim_current = current_high
end
set trim_run = "$curplot"
setplot $keep
let held_code = {$trim_run}.best_code
let trim_current = {$trim_run}.trim_current

* each end of the ranges with the code held, read at the end of 600 ns and 200 ns before it
let temps = vector(4)
let supplies = vector(4)
let temps[0] = -20
let temps[1] = -20
let temps[2] = 110
let temps[3] = 110
let supplies[0] = 1.62
let supplies[1] = 1.98
let supplies[2] = 1.62
let supplies[3] = 1.98
let reads = vector(4)
let earlier = vector(4)
let index = 0
while index < 4
  let temp_now = temps[index]
  let supply_now = supplies[index]
  set code_now = "$&held_code"
  set temp_now = "$&temp_now"
  set supply_now = "$&supply_now"
  echo "heldcode: code $code_now at $temp_now C, $supply_now V"
  delete all
  alterparam vdd=$supply_now
  alterparam code=$code_now
  reset
  option temp=$temp_now
  tran 0.1n 600n 0 1n
  meas tran late avg i(vout) from=580n to=600n > /dev/null
  meas tran early avg i(vout) from=380n to=400n > /dev/null
  set run = "$curplot"
  setplot $keep
  let reads[index] = {$run}.late
  let earlier[index] = {$run}.early
  let index = index + 1
end
.include measure/heldcode.ctl
quit
.endc

.end
