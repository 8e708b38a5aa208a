* Best code of the main pump, stepped on a stopped transient
* The deck holds the main pump with both currents at its pin, so i(vout) is Iup - Idn, sets the
* code with vcode, and has stopped its transient with code 32 settled. Every other code is held
* for dwell, and each code is read as the mean pin current over the last read_span before the
* stop. The pin current rises with the code, so each step aims at its zero along the slope of
* the last two reads, and the search ends when two neighbouring codes bracket the zero. The end
* of each code's read is left in probe_ends, indexed by code and -1 where a code was not read.

* check the run
let samples = 0
let samples = length(i(vout))
if samples < 2
  echo "bestcode: no pin current to read"
  quit 1
end

* read code 32 where the deck stopped
let code = 32
let read_to = time[length(time) - 1]
let read_from = read_to - read_span
meas tran current avg i(vout) from=$&read_from to=$&read_to > /dev/null
let probe_ends = vector(64)*0 - 1
let probe_ends[32] = read_to

* step towards the zero, at first along the nominal step of 0.1 uA
let slope = 0.1u
let low = -1
let high = -1
let probes = 1
let searching = 1
while searching
  if current < 0
    let low = code
    let current_low = current
  else
    let high = code
    let current_high = current
  end
  let bracketed = (low ge 0) * (high ge 0)
  if bracketed
    if high - low = 1
      let searching = 0
    end
  end
  if searching
    if probes >= 10
      echo "bestcode: no bracket after 10 codes"
      quit 1
    end

    * aim at the zero, one code at least, inside the bracket and the range
    let next = floor(code - current/slope + 0.5)
    if current < 0
      let next = max(next, code + 1)
    else
      let next = min(next, code - 1)
    end
    if low ge 0
      let next = max(next, low + 1)
    end
    if high ge 0
      let next = min(next, high - 1)
    end
    let next = min(max(next, 0), 63)
    if next = code
      echo "bestcode: Iup - Idn does not change sign within the trim's reach"
      quit 1
    end

    * hold the next code for dwell and read it
    set next = "$&next"
    alter vcode dc = $next
    delete all
    let until = time[length(time) - 1] + dwell
    stop when time > $&until
    resume
    let read_to = time[length(time) - 1]
    if read_to < until
      echo "bestcode: the run ends before code $next settles"
      quit 1
    end
    let read_from = read_to - read_span
    let previous = current
    meas tran current avg i(vout) from=$&read_from to=$&read_to > /dev/null
    let probe_ends[next] = read_to

    * the pin current must rise with the code
    let slope = (current - previous)/(next - code)
    if slope <= 0
      echo "bestcode: Iup - Idn does not rise with the code"
      quit 1
    end
    let code = next
    let probes = probes + 1
  end
end

* take the nearer end of the bracket, the lower one on a tie
let best_code = low
if abs(current_high) < abs(current_low)
  let best_code = high
end
set best_code = "$&best_code"

* A best code at either end has no neighbour on one side.
if best_code = 0 | best_code = 63
  echo "bestcode: the best code is at the end of the range"
  quit 1
end
echo "bestcode: best code $best_code after $&probes codes"
