* span.inc: the trim span each side of the mid code and the step of one code.
* The including deck runs three operating points, at a low, a mid and a high code,
* and right after each sets span_out (the output, V) and span_code (the code) in
* its plot, and the variable span_low, span_mid or span_high to $curplot. Prints
* span_lo_mv = out(low) - out(mid), span_hi_mv = out(mid) - out(high), each with its
* sign, and lsb_uv = (out(low) - out(high)) / (high - low code). Three plots that
* are not distinct (an operating point that did not run), a missing value, or
* codes not in rising order print an Error line and no figure, and ngspice exits
* with status 1.
.control
let span_failed = 0

* three distinct plots
let span_same = 0
strcmp span_compare {$span_low} {$span_mid}
let span_same = span_same + ({$span_compare} eq 0)
strcmp span_compare {$span_mid} {$span_high}
let span_same = span_same + ({$span_compare} eq 0)
strcmp span_compare {$span_low} {$span_high}
let span_same = span_same + ({$span_compare} eq 0)
if span_same gt 0
  echo "Error: span.inc: the three operating points are not three plots"
  let span_failed = span_failed + 1
end

* values and codes
let span_out0 = 1e99
let span_out0 = {$span_low}.span_out
let span_out1 = 1e99
let span_out1 = {$span_mid}.span_out
let span_out2 = 1e99
let span_out2 = {$span_high}.span_out
let span_code0 = 1e99
let span_code0 = {$span_low}.span_code
let span_code1 = 1e99
let span_code1 = {$span_mid}.span_code
let span_code2 = 1e99
let span_code2 = {$span_high}.span_code
if (span_out0 eq 1e99) or (span_out1 eq 1e99) or (span_out2 eq 1e99) or (span_code0 eq 1e99) or (span_code1 eq 1e99) or (span_code2 eq 1e99)
  echo "Error: span.inc: span_out or span_code is missing from a plot"
  let span_failed = span_failed + 1
else
  if (span_code0 ge span_code1) or (span_code1 ge span_code2)
    echo "Error: span.inc: the codes are not in rising order"
    let span_failed = span_failed + 1
  end
end

if span_failed gt 0
  echo "Error: span.inc: no figure printed"
  quit 1
end

let span_lo_mv = (span_out0 - span_out1)*1000
let span_hi_mv = (span_out1 - span_out2)*1000
let lsb_uv = (span_out0 - span_out2)/(span_code2 - span_code0)*1e6
print span_lo_mv span_hi_mv lsb_uv
.endc
