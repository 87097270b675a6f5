* delay.inc: cal_us, the time from the first rise of delay_start to the first
* rise of delay_end through the level delay_level (V). The including deck sets the
* three in the current transient plot. When an edge is missing, or the end does not
* follow the start, it prints an Error line and no figure, and ngspice exits with
* status 1.
.control
let delay_failed = 0
let delay_points = 0
let delay_points = length(delay_start) + length(delay_end)
let delay_given = 0
let delay_given = length(delay_level)
if (delay_points lt 4) or (delay_given ne 1)
  echo "Error: delay.inc: delay_start, delay_end or delay_level is missing"
  let delay_failed = delay_failed + 1
end

if delay_failed eq 0
  let delay_start_time = 1e99
  meas tran delay_start_time when delay_start=delay_level rise=1
  let delay_end_time = 1e99
  meas tran delay_end_time when delay_end=delay_level rise=1
  if (delay_start_time eq 1e99) or (delay_end_time eq 1e99)
    echo "Error: delay.inc: an edge is missing"
    let delay_failed = delay_failed + 1
  else
    if delay_end_time le delay_start_time
      echo "Error: delay.inc: the end rises before the start"
      let delay_failed = delay_failed + 1
    end
  end
end

if delay_failed gt 0
  echo "Error: delay.inc: no figure printed"
  quit 1
end

let cal_us = (delay_end_time - delay_start_time)*1e6
print cal_us
.endc
