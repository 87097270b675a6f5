* crossing.inc: low-frequency gain, 0 dB crossing and phase margin of a loop
* gain, or of an amplifier's gain with its sign turned so that it is positive at
* low frequency. The including deck sets, in the current ac plot:
*   crossing_gain    the complex gain against frequency
*   crossing_at      the frequency of the low-frequency gain (Hz)
* and the variable crossing_names: the names of the gain (dB at crossing_at), of
* the crossing frequency (kHz) and, if given, of the phase margin (degrees,
* 180 plus the unwrapped phase at the crossing). The gain must be positive and
* above 0 dB at the first point and cross 0 dB exactly once. On any failed check
* it prints an Error line and no figure, and ngspice exits with status 1.
.control
let crossing_failed = 0

* inputs
let crossing_points = 0
let crossing_points = length(crossing_gain)
let crossing_given = 0
let crossing_given = length(crossing_at)
let crossing_named = 0
foreach crossing_name {$crossing_names}
  let crossing_named = crossing_named + 1
end
if crossing_points lt 2
  echo "Error: crossing.inc: crossing_gain is missing or not a sweep"
  let crossing_failed = crossing_failed + 1
end
if crossing_given ne 1
  echo "Error: crossing.inc: crossing_at is missing"
  let crossing_failed = crossing_failed + 1
end
if (crossing_named lt 2) or (crossing_named gt 3)
  echo "Error: crossing.inc: crossing_names needs two or three names"
  let crossing_failed = crossing_failed + 1
end

* sign at the first point and the number of 0 dB crossings
if crossing_failed eq 0
  let crossing_db = db(crossing_gain)
  let crossing_phase = 180/PI*cph(crossing_gain)
  let crossing_first = real(frequency[0])
  let crossing_last = real(frequency[crossing_points - 1])
  let crossing_above = crossing_db gt 0
  let crossing_changes = abs(crossing_above[1, crossing_points - 1] - crossing_above[0, crossing_points - 2])
  let crossing_count = mean(crossing_changes)*length(crossing_changes)
  if real(crossing_gain[0]) le 0
    echo "Error: crossing.inc: the gain is not positive at the first point (turned sign)"
    let crossing_failed = crossing_failed + 1
  end
  if crossing_db[0] le 0
    echo "Error: crossing.inc: the gain is below 0 dB at the first point"
    let crossing_failed = crossing_failed + 1
  end
  if crossing_count ne 1
    echo "Error: crossing.inc: the gain does not cross 0 dB exactly once"
    let crossing_failed = crossing_failed + 1
  end
  if (crossing_at lt crossing_first) or (crossing_at gt crossing_last)
    echo "Error: crossing.inc: crossing_at lies outside the sweep"
    let crossing_failed = crossing_failed + 1
  end
end

* measures
if crossing_failed eq 0
  let crossing_low_db = 1e99
  meas ac crossing_low_db find crossing_db at=crossing_at
  let crossing_hz = 1e99
  meas ac crossing_hz when crossing_db=0
  let crossing_degrees = 1e99
  meas ac crossing_degrees find crossing_phase when crossing_db=0
  if (crossing_low_db eq 1e99) or (crossing_hz eq 1e99) or (crossing_degrees eq 1e99)
    echo "Error: crossing.inc: a measure did not run"
    let crossing_failed = crossing_failed + 1
  end
end

if crossing_failed gt 0
  echo "Error: crossing.inc: no figure printed"
  quit 1
end

* figures, in the order of crossing_names
let crossing_values = vector(3)
let crossing_values[0] = crossing_low_db
let crossing_values[1] = crossing_hz/1000
let crossing_values[2] = 180 + crossing_degrees
let crossing_k = 0
foreach crossing_name {$crossing_names}
  let {$crossing_name} = crossing_values[crossing_k]
  print {$crossing_name}
  let crossing_k = crossing_k + 1
end
.endc
