* Precharge error after release, node capacitance and comparator offset
* Reads rep - vbuf at release_read, the step that cal_charge makes on rep by cal_read, and
* the comparator's thresholds while the offset search dithers, from search_from to search_to.

let error = v(rep) - v(vbuf)
let samples = 0
let samples = length(time)
if samples < 2
  echo "release: no transient to read"
  quit 1
end
if time[samples - 1] < search_to - 1p
  echo "release: the run ends before the search window does"
  quit 1
end

* error after release
meas tran release find error at=$&release_read > /dev/null
meas tran rep_released find v(rep) at=$&release_read > /dev/null

* node capacitance from the calibration charge
meas tran rep_charged find v(rep) at=$&cal_read > /dev/null
let cal_step = rep_charged - rep_released
if cal_step <= 0
  echo "release: the calibration charge did not raise rep"
  quit 1
end
let node_cap = cal_charge/cal_step

* Comparator offset: the middle of the last two thresholds that the dither met, rising and
* falling, read where cmp last rose and last fell. Their difference is the hysteresis.
let vmid = v(vdd)[0]/2
let rise_at = -1
let fall_at = -1
meas tran rise_at when v(cmp)=$&vmid rise=last from=$&search_from to=$&search_to > /dev/null
meas tran fall_at when v(cmp)=$&vmid fall=last from=$&search_from to=$&search_to > /dev/null
if rise_at < search_from | fall_at < search_from
  echo "release: the comparator did not toggle both ways, so its offset lies outside the search"
  quit 1
end
meas tran rise_level find error at=$&rise_at > /dev/null
meas tran fall_level find error at=$&fall_at > /dev/null
let offset = (rise_level + fall_level)/2
let hysteresis = rise_level - fall_level
