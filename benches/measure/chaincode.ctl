* rep - vbuf against the count of integrated pulses, and the decision, for one code
* Reads 5 ns after the release at release_at for a count of zero, at each later falling
* reference edge (release_at + k x 10 ns) for count k, and cmp 6 ns after the strobe at
* release_at + 160 ns.

let error = v(rep) - v(vbuf)
let samples = 0
let samples = length(time)
let strobe_at = release_at + 160n
let decision_at = strobe_at + 6n
if samples < 2
  echo "chaincode: no transient to read"
  quit 1
end
if time[samples - 1] < decision_at - 1p
  echo "chaincode: the run ends before the decision"
  quit 1
end

* signal after 0 to 16 pulses
let signal = vector(17)
let count = 0
while count < 17
  let at = release_at + count*10n
  if count = 0
    let at = release_at + 5n
  end
  meas tran point find error at=$&at > /dev/null
  let signal[count] = point
  let count = count + 1
end

* decision, which must sit at a rail
meas tran level find v(cmp) at=$&decision_at > /dev/null
let vmid = v(vdd)[0]/2
if abs(level - vmid) < 0.8*vmid
  echo "chaincode: cmp is not at a rail after the strobe"
  quit 1
end
let decision = level gt vmid
