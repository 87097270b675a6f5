* ripple.inc: the peak-to-peak excursion (largest less smallest value) of a
* waveform over a time window of the transient just run, printed as a figure.
* Include it after the .control block that sets:
*   ripple_wave  vector, the waveform, on the plot's time scale
*   ripple_from  vector, start of the window (s)
*   ripple_to    vector, end of the window (s)
*   ripple_name  variable, the figure's name
* The waveform is taken as piecewise linear between its samples, so the value
* at each end of the window is interpolated. The result stays in ripple_value
* and is printed as "ripple_name = value", with ripple_ok set to 1. A missing
* input, a waveform whose length is not the time scale's, or a window that is
* empty, reversed or outside the run prints no figure and leaves ripple_ok at 0.
* The inputs are removed after use, so that a later include cannot reuse them.
.control
let ripple_ok = 0
let ripple_len = 0
let ripple_tlen = 0
let ripple_nfrom = 0
let ripple_nto = 0
let ripple_lo = -1
let ripple_hi = -1
let ripple_len = length(ripple_wave)
let ripple_tlen = length(time)
let ripple_nfrom = length(ripple_from)
let ripple_nto = length(ripple_to)
let ripple_lo = ripple_from
let ripple_hi = ripple_to
let ripple_named = 0
if $?ripple_name
  let ripple_named = 1
end

if (ripple_named eq 1) and (ripple_tlen gt 1) and (ripple_len eq ripple_tlen) and (ripple_nfrom eq 1) and (ripple_nto eq 1)
  let ripple_t0 = time[0]
  let ripple_t1 = time[ripple_tlen - 1]

  * an end given as the run's stop time may lie a rounding error past the last sample
  if (ripple_hi gt ripple_t1) and (ripple_hi - ripple_t1 le 1e-6*(ripple_t1 - ripple_t0))
    let ripple_hi = ripple_t1
  end
  if (ripple_lo ge ripple_t0) and (ripple_lo lt ripple_hi) and (ripple_hi le ripple_t1)
    * interpolated ends: k is the last sample before each end
    let ripple_k = floor(mean(time le ripple_lo)*ripple_tlen + 0.5) - 1
    let ripple_a = ripple_wave[ripple_k] + (ripple_wave[ripple_k + 1] - ripple_wave[ripple_k])*(ripple_lo - time[ripple_k])/(time[ripple_k + 1] - time[ripple_k])
    let ripple_k = floor(mean(time lt ripple_hi)*ripple_tlen + 0.5) - 1
    let ripple_b = ripple_wave[ripple_k] + (ripple_wave[ripple_k + 1] - ripple_wave[ripple_k])*(ripple_hi - time[ripple_k])/(time[ripple_k + 1] - time[ripple_k])

    * samples inside the window; those outside take the start value
    let ripple_in = (time ge ripple_lo) and (time le ripple_hi)
    let ripple_top = vecmax(ripple_wave*ripple_in + ripple_a*(1 - ripple_in))
    let ripple_bottom = vecmin(ripple_wave*ripple_in + ripple_a*(1 - ripple_in))

    let ripple_all = vector(4)
    let ripple_all[0] = ripple_top
    let ripple_all[1] = ripple_bottom
    let ripple_all[2] = ripple_a
    let ripple_all[3] = ripple_b
    let ripple_value = vecmax(ripple_all) - vecmin(ripple_all)
    let ripple_ok = 1
  end
end

if ripple_ok eq 1
  echo "$ripple_name = $&ripple_value"
else
  echo "ripple.inc: no figure (ripple_wave, ripple_from, ripple_to or ripple_name missing or out of range)"
end
unlet ripple_wave ripple_from ripple_to
unset ripple_name
.endc
