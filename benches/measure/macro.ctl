* Trimmed code, best code of the swept copy, and their difference
* Reads the code pins at code_time and the copy's pin current 48 ns into each 50 ns code
* (codes 16 to 47), on a copy of the run resampled every step.

let vmid = v(vdd)[0]/2
set vmid = "$&vmid"
linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vout2)
let vmid = $vmid
let step = 50p
let code_time = 1550n
let samples = 0
let samples = length(time)
if samples < 1800n/step
  echo "macro: the run holds" $&samples "steps, short of 1800 ns"
  quit 1
end
if abs(time[1] - time[0] - step) > step/100
  echo "macro: resampled at the wrong step"
  quit 1
end

* trimmed code from the pins
let index = floor(code_time/step + 0.5)
let trim_code = 0
let weight = 1
foreach pin code0 code1 code2 code3 code4 code5
  if v($pin)[index] > vmid
    let trim_code = trim_code + weight
  end
  let weight = 2*weight
end

* best code: the smallest |Iup - Idn| of the copy
let sweep = vector(32)
let index = 0
while index < 32
  let sweep[index] = i(vout2)[floor((index*50n + 48n)/step + 0.5)]
  let index = index + 1
end
let best_index = 0
let index = 1
while index < 32
  if abs(sweep[index]) < abs(sweep[best_index])
    let best_index = index
  end
  let index = index + 1
end
let best_code = 16 + best_index

* a best code at the window's edge may lie outside it
if best_index = 0 | best_index = 31
  echo "macro: the copy's best code is at the edge of the swept window"
  quit 1
end

let code_error = abs(trim_code - best_code)
print trim_code best_code code_error
