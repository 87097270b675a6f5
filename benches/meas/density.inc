* density.inc: a noise density at given frequencies, each read at a point of
* the .noise sweep itself. The including deck sets, in the spectrum's plot:
*   density_spectrum  the density against frequency
*   density_at        the frequencies (Hz), one element per figure
*   density_scale     figure units per unit of the density (1e6 for uV/rtHz)
* and the variable density_names, one figure name per frequency. A frequency
* that is not a point of the sweep (within a part in 1e6), a density that is
* not positive, or a missing input prints an Error line and no figure, and
* ngspice exits with status 1.
.control
let density_failed = 0

* inputs
let density_points = 0
let density_points = length(density_spectrum)
let density_sweep = 0
let density_sweep = length(frequency)
let density_count = 0
let density_count = length(density_at)
let density_scale_given = 0
let density_scale_given = length(density_scale)
let density_named = 0
foreach density_name {$density_names}
  let density_named = density_named + 1
end
if (density_points lt 2) or (density_points ne density_sweep)
  echo "Error: density.inc: density_spectrum is missing or not a sweep of the plot"
  let density_failed = density_failed + 1
end
if (density_count lt 1) or (density_scale_given ne 1)
  echo "Error: density.inc: density_at or density_scale is missing"
  let density_failed = density_failed + 1
end
if density_named ne density_count
  echo "Error: density.inc: density_names does not give one name a frequency"
  let density_failed = density_failed + 1
end

* each frequency at exactly one point of the sweep
if density_failed eq 0
  let density_values = vector(density_count + 1)*0
  let density_frequency = real(frequency)
  let density_index = vector(density_sweep)
  let density_k = 0
  foreach density_name {$density_names}
    if density_count eq 1
      let density_f = density_at
    else
      let density_f = density_at[density_k]
    end
    let density_hit = abs(density_frequency/density_f - 1) le 1e-6
    let density_hits = floor(mean(density_hit)*density_sweep + 0.5)
    if (density_f le 0) or (density_hits ne 1)
      echo "Error: density.inc: the sweep holds no point at the frequency of {$density_name}"
      let density_failed = density_failed + 1
    else
      let density_point = floor(mean(density_hit*density_index)*density_sweep + 0.5)
      let density_value = density_spectrum[density_point]
      if density_value le 0
        echo "Error: density.inc: the density for {$density_name} is not positive"
        let density_failed = density_failed + 1
      else
        let density_values[density_k] = density_value
      end
    end
    let density_k = density_k + 1
  end
end

if density_failed gt 0
  echo "Error: density.inc: no figure printed"
  quit 1
end

* figures, in the order of density_names
let density_k = 0
foreach density_name {$density_names}
  let {$density_name} = density_values[density_k]*density_scale
  print {$density_name}
  let density_k = density_k + 1
end
.endc
