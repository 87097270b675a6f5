* settled.inc: errors of a settled signal against its reference, each the
* average over its own window, and the worst magnitude among them. The including
* deck sets, in the current transient plot:
*   settled_signal      the signal (V)
*   settled_reference   its reference (V)
*   settled_scale       figure units per volt (1e3 for mV)
*   settled_from, settled_to   each window (s), one element per figure
*   settled_signed      one element per figure: 1 keeps the sign, 0 prints a magnitude
* and the variables settled_names (one figure name per window) and settled_worst
* (the name of the worst magnitude, or an empty list). On any failed check it prints
* an Error line and no figure, and ngspice exits with status 1.
.control
let settled_failed = 0

* inputs present and of one length
let settled_count = 0
let settled_count = length(settled_from)
let settled_points = 0
let settled_points = length(settled_signal)
let settled_lengths = -1
let settled_lengths = length(settled_to) + length(settled_signed)
let settled_reference_ok = 0
let settled_reference_ok = length(settled_reference) + length(settled_scale)
let settled_named = 0
foreach settled_name {$settled_names}
  let settled_named = settled_named + 1
end
if settled_count lt 1
  echo "Error: settled.inc: settled_from is missing or empty"
  let settled_failed = settled_failed + 1
end
if settled_points lt 2
  echo "Error: settled.inc: settled_signal is missing or not a waveform"
  let settled_failed = settled_failed + 1
end
if settled_lengths ne 2*settled_count
  echo "Error: settled.inc: settled_from, settled_to and settled_signed differ in length"
  let settled_failed = settled_failed + 1
end
if settled_lengths eq 2*settled_count
  let settled_flags = (settled_signed eq 0) or (settled_signed eq 1)
  if mean(settled_flags) lt 1
    echo "Error: settled.inc: settled_signed holds a value other than 0 or 1"
    let settled_failed = settled_failed + 1
  end
end
if settled_reference_ok ne 2
  echo "Error: settled.inc: settled_reference or settled_scale is missing"
  let settled_failed = settled_failed + 1
end
if settled_named ne settled_count
  echo "Error: settled.inc: settled_names does not give one name a window"
  let settled_failed = settled_failed + 1
end

* each window inside the data, then its average
if settled_failed eq 0
  let settled_values = vector(settled_count + 1)*0
  let settled_sign = vector(settled_count + 1)*0
  let settled_first = time[0]
  let settled_last = time[length(time) - 1]
* a window may end on the last point, as parsed: allow a part in 1e9 of the run
  let settled_slack = 1e-9*(settled_last - settled_first)
  let settled_k = 0
  foreach settled_name {$settled_names}
    if settled_count eq 1
      let settled_a = settled_from
      let settled_b = settled_to
    else
      let settled_a = settled_from[settled_k]
      let settled_b = settled_to[settled_k]
    end
    let settled_inside = (time ge settled_a) and (time le settled_b)
    let settled_inside_count = mean(settled_inside)*length(settled_inside)
    if (settled_a ge settled_b) or (settled_a lt settled_first - settled_slack) or (settled_b gt settled_last + settled_slack) or (settled_inside_count lt 2)
      echo "Error: settled.inc: the window of {$settled_name} holds no data"
      let settled_failed = settled_failed + 1
    else
      let {$settled_name}_avg = 1e99
      meas tran {$settled_name}_avg avg settled_signal from=settled_a to=settled_b
      let settled_average = {$settled_name}_avg
      if settled_average eq 1e99
        echo "Error: settled.inc: the average for {$settled_name} did not run"
        let settled_failed = settled_failed + 1
      else
        let settled_values[settled_k] = settled_average - settled_reference
        if settled_count eq 1
          let settled_sign[settled_k] = settled_signed
        else
          let settled_sign[settled_k] = settled_signed[settled_k]
        end
      end
    end
    let settled_k = settled_k + 1
  end
end

if settled_failed gt 0
  echo "Error: settled.inc: no figure printed"
  quit 1
end

* figures
let settled_k = 0
foreach settled_name {$settled_names}
  if settled_sign[settled_k] eq 1
    let {$settled_name} = settled_values[settled_k]*settled_scale
  else
    let {$settled_name} = abs(settled_values[settled_k])*settled_scale
  end
  print {$settled_name}
  let settled_k = settled_k + 1
end
* the values carry one spare zero, which cannot raise the worst magnitude
let settled_magnitudes = abs(settled_values)*settled_scale
foreach settled_name {$settled_worst}
  let {$settled_name} = vecmax(settled_magnitudes)
  print {$settled_name}
end
.endc
