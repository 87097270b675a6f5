* change.inc: the largest relative change of a quantity from its reference
* value, a magnitude in %. The including deck sets, in the current plot:
*   change_reference  the reference value (one value, not zero)
*   change_values     the values at the other points (one or more)
*   change_scale      figure units per unit of the quantity
* and the variable change_names: the name of the largest change (%), then the
* name of the reference value in units of change_scale. A missing input or a
* reference of zero prints an Error line and no figure, and ngspice exits with
* status 1.
.control
let change_failed = 0

* inputs
let change_given = 0
let change_given = length(change_reference)
let change_count = 0
let change_count = length(change_values)
let change_scale_given = 0
let change_scale_given = length(change_scale)
let change_named = 0
foreach change_name {$change_names}
  let change_named = change_named + 1
end
if change_given ne 1
  echo "Error: change.inc: change_reference is missing or not one value"
  let change_failed = change_failed + 1
end
if change_count lt 1
  echo "Error: change.inc: change_values is missing"
  let change_failed = change_failed + 1
end
if change_scale_given ne 1
  echo "Error: change.inc: change_scale is missing"
  let change_failed = change_failed + 1
end
if change_named ne 2
  echo "Error: change.inc: change_names needs two names"
  let change_failed = change_failed + 1
end
if change_failed eq 0
  if change_reference eq 0
    echo "Error: change.inc: the reference value is zero"
    let change_failed = change_failed + 1
  end
end

if change_failed gt 0
  echo "Error: change.inc: no figure printed"
  quit 1
end

* figures, in the order of change_names
let change_magnitudes = abs(change_values/change_reference - 1)*100
let change_figures = vector(2)
let change_figures[0] = vecmax(change_magnitudes)
let change_figures[1] = change_reference*change_scale
let change_k = 0
foreach change_name {$change_names}
  let {$change_name} = change_figures[change_k]
  print {$change_name}
  let change_k = change_k + 1
end
.endc
