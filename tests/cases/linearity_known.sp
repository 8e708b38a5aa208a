* Linearity of a made-up charge curve with one bent point
* expect inl_pct 0.9193
* expect gain_ua 20.013

* 20 uA against phase, plus an offset, with the point at +0.5 ns pushed up by 0.2 fC.
* The sum of squared phases is 7.7 ns2, so the slope rises 0.2 fC x 0.5 ns / 7.7 ns2 = 0.013 uA
* and the offset 0.2 fC / 21. The bent point is left 0.2 fC x (1 - 1/21 - 0.25/7.7) = 0.1839 fC
* from the line, 0.919 % of the 20.013 fC full scale.
rload load 0 1k
vload load 0 0

.control
let phase = vector(21)
let charge = vector(21)
let index = 0
while index < 21
  let phase[index] = (index - 10)*0.1n
  let charge[index] = 20u*phase[index] + 0.3f
  let index = index + 1
end
let charge[15] = charge[15] + 0.2f
.include ../../benches/measure/linearity.ctl
quit 0
.endc
.end
