* peak.inc: the largest value of a waveform over a time window of the transient
* just run, printed as a figure. Include it after the .control block that sets:
*   peak_wave  vector, the waveform, on the plot's time scale
*   peak_from  vector, start of the window (s)
*   peak_to    vector, end of the window (s)
*   peak_name  variable, the figure's name
* The waveform is taken as piecewise linear between its samples, so the value
* at each end of the window is interpolated. The result stays in peak_value and
* is printed as "peak_name = value", with peak_ok set to 1. A missing input, a
* waveform whose length is not the time scale's, or a window that is empty,
* reversed or outside the run prints no figure and leaves peak_ok at 0. The
* inputs are removed after use, so that a later include cannot reuse them.
.control
let peak_ok = 0
let peak_len = 0
let peak_tlen = 0
let peak_nfrom = 0
let peak_nto = 0
let peak_lo = -1
let peak_hi = -1
let peak_len = length(peak_wave)
let peak_tlen = length(time)
let peak_nfrom = length(peak_from)
let peak_nto = length(peak_to)
let peak_lo = peak_from
let peak_hi = peak_to
let peak_named = 0
if $?peak_name
  let peak_named = 1
end

if (peak_named eq 1) and (peak_tlen gt 1) and (peak_len eq peak_tlen) and (peak_nfrom eq 1) and (peak_nto eq 1)
  let peak_t0 = time[0]
  let peak_t1 = time[peak_tlen - 1]

  * an end given as the run's stop time may lie a rounding error past the last sample
  if (peak_hi gt peak_t1) and (peak_hi - peak_t1 le 1e-6*(peak_t1 - peak_t0))
    let peak_hi = peak_t1
  end
  if (peak_lo ge peak_t0) and (peak_lo lt peak_hi) and (peak_hi le peak_t1)
    * interpolated ends: k is the last sample before each end
    let peak_k = floor(mean(time le peak_lo)*peak_tlen + 0.5) - 1
    let peak_a = peak_wave[peak_k] + (peak_wave[peak_k + 1] - peak_wave[peak_k])*(peak_lo - time[peak_k])/(time[peak_k + 1] - time[peak_k])
    let peak_k = floor(mean(time lt peak_hi)*peak_tlen + 0.5) - 1
    let peak_b = peak_wave[peak_k] + (peak_wave[peak_k + 1] - peak_wave[peak_k])*(peak_hi - time[peak_k])/(time[peak_k + 1] - time[peak_k])

    * samples inside the window; those outside take the start value
    let peak_in = (time ge peak_lo) and (time le peak_hi)
    let peak_inner = vecmax(peak_wave*peak_in + peak_a*(1 - peak_in))

    let peak_all = vector(3)
    let peak_all[0] = peak_inner
    let peak_all[1] = peak_a
    let peak_all[2] = peak_b
    let peak_value = vecmax(peak_all)
    let peak_ok = 1
  end
end

if peak_ok eq 1
  echo "$peak_name = $&peak_value"
else
  echo "peak.inc: no figure (peak_wave, peak_from, peak_to or peak_name missing or out of range)"
end
unlet peak_wave peak_from peak_to
unset peak_name
.endc
