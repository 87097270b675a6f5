* tau63.inc: time constant of a settling step, from its 63 % point. The
* including deck sets, in the current transient plot:
*   tau_signal    the waveform
*   tau_step      the time of the step (s)
*   tau_before    from and to of a window before the step (s)
*   tau_after     from and to of a window once settled (s)
* and it prints tau1_us, the time from the step to the first crossing of
* before + 0.632 (after - before), each level the average over its window. Either
* window may vary by at most 2 % of the step, and the crossing must fall between
* the step and the second window. On any failed check it prints an Error line and
* no figure, and ngspice exits with status 1.
.control
let tau_failed = 0

* inputs
let tau_points = 0
let tau_points = length(tau_signal)
let tau_windows = 0
let tau_windows = length(tau_before) + length(tau_after)
let tau_given = 0
let tau_given = length(tau_step)
if tau_points lt 2
  echo "Error: tau63.inc: tau_signal is missing or not a waveform"
  let tau_failed = tau_failed + 1
end
if (tau_windows ne 4) or (tau_given ne 1)
  echo "Error: tau63.inc: tau_step, tau_before or tau_after is missing"
  let tau_failed = tau_failed + 1
end

* windows inside the data, either side of the step
if tau_failed eq 0
  let tau_first = time[0]
  let tau_last = time[length(time) - 1]
* a window may end on the last point, as parsed: allow a part in 1e9 of the run
  let tau_slack = 1e-9*(tau_last - tau_first)
  let tau_inside0 = (time ge tau_before[0]) and (time le tau_before[1])
  let tau_inside1 = (time ge tau_after[0]) and (time le tau_after[1])
  let tau_count0 = mean(tau_inside0)*length(tau_inside0)
  let tau_count1 = mean(tau_inside1)*length(tau_inside1)
  if (tau_before[0] ge tau_before[1]) or (tau_before[0] lt tau_first - tau_slack) or (tau_before[1] gt tau_step) or (tau_count0 lt 2)
    echo "Error: tau63.inc: the window before the step holds no data or overlaps the step"
    let tau_failed = tau_failed + 1
  end
  if (tau_after[0] ge tau_after[1]) or (tau_after[0] le tau_step) or (tau_after[1] gt tau_last + tau_slack) or (tau_count1 lt 2)
    echo "Error: tau63.inc: the window after the step holds no data or overlaps the step"
    let tau_failed = tau_failed + 1
  end
end

* levels and their flatness
if tau_failed eq 0
  let tau_from0 = tau_before[0]
  let tau_to0 = tau_before[1]
  let tau_from1 = tau_after[0]
  let tau_to1 = tau_after[1]
  let tau_level0 = 1e99
  meas tran tau_level0 avg tau_signal from=tau_from0 to=tau_to0
  let tau_level1 = 1e99
  meas tran tau_level1 avg tau_signal from=tau_from1 to=tau_to1
  let tau_spread0 = 1e99
  meas tran tau_spread0 pp tau_signal from=tau_from0 to=tau_to0
  let tau_spread1 = 1e99
  meas tran tau_spread1 pp tau_signal from=tau_from1 to=tau_to1
  if (tau_level0 eq 1e99) or (tau_level1 eq 1e99) or (tau_spread0 eq 1e99) or (tau_spread1 eq 1e99)
    echo "Error: tau63.inc: a level did not measure"
    let tau_failed = tau_failed + 1
  else
    let tau_height = abs(tau_level1 - tau_level0)
    if (tau_spread0 ge 0.02*tau_height) or (tau_spread1 ge 0.02*tau_height)
      echo "Error: tau63.inc: no step, or a window that is not settled"
      let tau_failed = tau_failed + 1
    end
  end
end

* the 63 % point
if tau_failed eq 0
  let tau_level63 = tau_level0 + 0.632*(tau_level1 - tau_level0)
  let tau_t63 = 1e99
  meas tran tau_t63 when tau_signal=tau_level63 cross=1
  if (tau_t63 le tau_step) or (tau_t63 ge tau_from1)
    echo "Error: tau63.inc: the 63 % point does not lie between the step and the settled window"
    let tau_failed = tau_failed + 1
  end
end

if tau_failed gt 0
  echo "Error: tau63.inc: no figure printed"
  quit 1
end

let tau1_us = (tau_t63 - tau_step)*1e6
print tau1_us
.endc
