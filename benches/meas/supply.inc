* supply.inc: iq_ua, the current drawn from a supply less the current its load
* takes, each the average over a window. The including deck sets, in the current
* transient plot:
*   supply_current   the current into the circuit from its supply (A, positive)
*   supply_load      the load's current, part of supply_current (A)
*   supply_window    from and to of the window (s)
* A window outside the data, a measure that did not run, or a supply current or
* quiescent current that is not positive (a turned sign) prints an Error line and
* no figure, and ngspice exits with status 1.
.control
let supply_failed = 0
let supply_points = 0
let supply_points = length(supply_current) + length(supply_load)
let supply_given = 0
let supply_given = length(supply_window)
if (supply_points lt 4) or (supply_given ne 2)
  echo "Error: supply.inc: supply_current, supply_load or supply_window is missing"
  let supply_failed = supply_failed + 1
end

if supply_failed eq 0
  let supply_from = supply_window[0]
  let supply_to = supply_window[1]
  let supply_first = time[0]
  let supply_last = time[length(time) - 1]
* a window may end on the last point, as parsed: allow a part in 1e9 of the run
  let supply_slack = 1e-9*(supply_last - supply_first)
  let supply_inside = (time ge supply_from) and (time le supply_to)
  let supply_count = mean(supply_inside)*length(supply_inside)
  if (supply_from ge supply_to) or (supply_from lt supply_first - supply_slack) or (supply_to gt supply_last + supply_slack) or (supply_count lt 2)
    echo "Error: supply.inc: the window holds no data"
    let supply_failed = supply_failed + 1
  end
end

if supply_failed eq 0
  let supply_average = 1e99
  meas tran supply_average avg supply_current from=supply_from to=supply_to
  let supply_load_average = 1e99
  meas tran supply_load_average avg supply_load from=supply_from to=supply_to
  if (supply_average eq 1e99) or (supply_load_average eq 1e99)
    echo "Error: supply.inc: an average did not run"
    let supply_failed = supply_failed + 1
  else
    if supply_average le 0
      echo "Error: supply.inc: the supply current is not positive (turned sign)"
      let supply_failed = supply_failed + 1
    end
    if supply_average le supply_load_average
      echo "Error: supply.inc: the load takes all of the supply current or more"
      let supply_failed = supply_failed + 1
    end
  end
end

if supply_failed gt 0
  echo "Error: supply.inc: no figure printed"
  quit 1
end

let iq_ua = (supply_average - supply_load_average)*1e6
print iq_ua
.endc
