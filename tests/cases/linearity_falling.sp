* Linearity with a falling slope and the bent point low, in the other half
* expect inl_pct 2.2271
* expect gain_ua -19.9545

* Pushed 0.5 fC down at -0.7 ns: slope -20 + 0.5 x 0.7 / 7.7 = -19.9545 uA, and the point
* is left 0.5 fC x (1 - 1/21 - 0.49/7.7) = 0.4444 fC off, 2.227 % of full scale.
rload load 0 1k
vload load 0 0

.control
let phase = vector(21)
let charge = vector(21)
let index = 0
while index < 21
  let phase[index] = (index - 10)*0.1n
  let charge[index] = -20u*phase[index]
  let index = index + 1
end
let charge[3] = charge[3] - 0.5f
.include ../../benches/measure/linearity.ctl
quit 0
.endc
.end
