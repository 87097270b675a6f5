* start.inc: the start-up time of a rising waveform, from its supply ramp's
* start to the first rise through 90 % of its final value, and that final value.
* The including deck sets, in the current transient plot:
*   start_signal    the waveform, rising to a positive final value
*   start_from      the ramp's start (s)
*   start_final_at  where the final value is read (s)
*   start_scale     figure units per unit of the waveform, for the final value
* and the variable start_names: the names of the start-up time (us) and of the
* final value. A final value that is not positive (a turned sign), a waveform
* already at 90 % at start_from (a falling edge), no rise through 90 % before
* start_final_at, or a missing input prints an Error line and no figure, and
* ngspice exits with status 1.
.control
let start_failed = 0

* inputs
let start_points = 0
let start_points = length(start_signal)
let start_times = 0
let start_times = length(time)
let start_given = 0
let start_given = length(start_from) + length(start_final_at) + length(start_scale)
let start_named = 0
foreach start_name {$start_names}
  let start_named = start_named + 1
end
if (start_points lt 2) or (start_points ne start_times)
  echo "Error: start.inc: start_signal is missing or not a waveform of the transient"
  let start_failed = start_failed + 1
end
if start_given ne 3
  echo "Error: start.inc: start_from, start_final_at or start_scale is missing"
  let start_failed = start_failed + 1
end
if start_named ne 2
  echo "Error: start.inc: start_names needs two names"
  let start_failed = start_failed + 1
end

* the span from the ramp's start to the final value, inside the run
if start_failed eq 0
  let start_first = time[0]
  let start_last = time[start_times - 1]
* an end given as the run's stop time may lie a rounding error past the last sample
  let start_slack = 1e-9*(start_last - start_first)
  if (start_from lt start_first) or (start_final_at le start_from) or (start_final_at gt start_last + start_slack)
    echo "Error: start.inc: start_from and start_final_at are reversed or outside the run"
    let start_failed = start_failed + 1
  end
end

* initial and final values
if start_failed eq 0
  let start_initial = 1e99
  meas tran start_initial find start_signal at=start_from
* meas reads at=start_final_at to seven digits, which may fall past the last
* sample: at or past it, the last sample is the final value
  let start_final = 1e99
  if start_final_at lt start_last
    meas tran start_final find start_signal at=start_final_at
  else
    let start_final = start_signal[start_times - 1]
  end
  if (start_initial eq 1e99) or (start_final eq 1e99)
    echo "Error: start.inc: a value did not measure"
    let start_failed = start_failed + 1
  else
    if start_final le 0
      echo "Error: start.inc: the final value is not positive (turned sign)"
      let start_failed = start_failed + 1
    else
      if start_initial ge 0.9*start_final
        echo "Error: start.inc: the waveform is at 90 % of its final value already at start_from (falling edge)"
        let start_failed = start_failed + 1
      end
    end
  end
end

* the first rise through 90 %
if start_failed eq 0
  let start_level = 0.9*start_final
  let start_time = 1e99
  meas tran start_time when start_signal=start_level rise=1 td=start_from
  if (start_time lt start_from) or (start_time gt start_final_at)
    echo "Error: start.inc: no rise through 90 % of the final value before start_final_at"
    let start_failed = start_failed + 1
  end
end

if start_failed gt 0
  echo "Error: start.inc: no figure printed"
  quit 1
end

* figures, in the order of start_names
let start_values = vector(2)
let start_values[0] = (start_time - start_from)*1e6
let start_values[1] = start_final*start_scale
let start_k = 0
foreach start_name {$start_names}
  let {$start_name} = start_values[start_k]
  print {$start_name}
  let start_k = start_k + 1
end
.endc
