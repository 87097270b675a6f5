* code.inc: the trim code on the controller's lines d0 (least significant) to
* d7 at time code_at (s), set by the including deck; the current transient plot
* holds d0 to d7 and the logic supply vddd. A bit reads 1 above 0.7 vddd and 0
* below 0.3 vddd. Between the two it is undefined (the controller's bridge drives
* an unknown at 0.5 vddd), and then, or when a value is missing, it prints an
* Error line and no figure, and ngspice exits with status 1. Prints code.
.control
let code_failed = 0
let code_given = 0
let code_given = length(code_at)
if code_given ne 1
  echo "Error: code.inc: code_at is missing"
  let code_failed = code_failed + 1
end

if code_failed eq 0
  let code_supply = 1e99
  meas tran code_supply find v(vddd) at=code_at
  if code_supply eq 1e99
    echo "Error: code.inc: no logic supply vddd at code_at"
    let code_failed = code_failed + 1
  end
end

if code_failed eq 0
  let code_sum = 0
  let code_weight = 1
  foreach code_bit 0 1 2 3 4 5 6 7
    let code_d{$code_bit} = 1e99
    meas tran code_d{$code_bit} find v(d{$code_bit}) at=code_at
    let code_level = code_d{$code_bit}
    if code_level eq 1e99
      echo "Error: code.inc: d{$code_bit} did not measure"
      let code_failed = code_failed + 1
    else
      if code_level gt 0.7*code_supply
        let code_sum = code_sum + code_weight
      else
        if code_level ge 0.3*code_supply
          echo "Error: code.inc: d{$code_bit} lies between the logic thresholds"
          let code_failed = code_failed + 1
        end
      end
    end
    let code_weight = 2*code_weight
  end
end

if code_failed gt 0
  echo "Error: code.inc: no figure printed"
  quit 1
end

let code = code_sum
print code
.endc
