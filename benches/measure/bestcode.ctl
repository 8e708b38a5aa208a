* Best code of the main pump, by halving the code range
* The deck holds the main pump with both currents at its pin, so i(vout) is Iup - Idn, and
* sets the code with vcode. The pin current rises with the code, so its sign change brackets
* the best code.

* read both ends of the range
alter vcode dc = 0
op
let current = 0
let current = i(vout)
set current_low = "$&current"
alter vcode dc = 63
op
let current = 0
let current = i(vout)
set current_high = "$&current"
if $current_low >= 0 | $current_high <= 0
  echo "bestcode: Iup - Idn does not change sign within the trim's reach"
  quit 1
end

* halve the bracket
set low = 0
set high = 63
let span = 63
while span > 1
  let middle = floor(($low + $high)/2)
  set middle = "$&middle"
  alter vcode dc = $middle
  op
  let current = 0
  let current = i(vout)
  if current < 0
    set low = $middle
    set current_low = "$&current"
  else
    set high = $middle
    set current_high = "$&current"
  end
  let span = $high - $low
end

* take the nearer end, the lower one on a tie
let best_code = $low
if abs($current_high) < abs($current_low)
  let best_code = $high
end
set best_code = "$&best_code"

* A best code at either end has no neighbour on one side.
if best_code = 0 | best_code = 63
  echo "bestcode: the best code is at the end of the range"
  quit 1
end
echo "bestcode: best code $best_code"
