* drift.inc: holds each found code at the other points and prints the drift
* figures, in mV: the change of v(top) from where the code was found. Needs
* $code_cold, $code_mid, $code_hot (found at -40, 27, 85 C and 3.3 V), their
* errors $e_cold, $e_mid, $e_hot in uV, and $ok_cold, $ok_mid, $ok_hot from
* search.inc; a failed search prints an Error line and no figure, and ngspice
* exits with status 1. Leaves the circuit at 27 C and
* 3.3 V.
.control
set pcode = ( {$code_mid} {$code_mid} {$code_cold} {$code_hot} {$code_mid} {$code_mid} 128 )
set ptemp = ( -40 85 85 -40 27 27 27 )
set psup = ( 3.3 3.3 3.3 3.3 3.0 3.6 3.3 )
set pname = ( mid_cold mid_hot cold_hot hot_cold mid_vlo mid_vhi raw )
foreach i 1 2 3 4 5 6 7
  alter vcode dc = {$pcode[$i]}
  alter vdd dc = {$psup[$i]}
  option temp = {$ptemp[$i]}
  op
  let e = (v(top) - 1.0)*1e6
  set e_{$pname[$i]} = "$&e"
end
alter vdd dc = 3.3
option temp = 27
let okall = {$ok_cold}*{$ok_mid}*{$ok_hot}
if okall eq 1
  let drift_cold_mv = abs({$e_mid_cold} - {$e_mid})/1000
  let drift_hot_mv = abs({$e_mid_hot} - {$e_mid})/1000
  let drift_up_mv = abs({$e_cold_hot} - {$e_cold})/1000
  let drift_down_mv = abs({$e_hot_cold} - {$e_hot})/1000
  let drift_vlo_mv = abs({$e_mid_vlo} - {$e_mid})/1000
  let drift_vhi_mv = abs({$e_mid_vhi} - {$e_mid})/1000
  let vos_raw_mv = {$e_raw}/1000
  echo "codes: $code_cold at -40 C, $code_mid at 27 C, $code_hot at 85 C"
  print drift_cold_mv drift_hot_mv drift_up_mv drift_down_mv drift_vlo_mv drift_vhi_mv vos_raw_mv
else
  echo "Error: drift.inc: a search failed (a DAC that moves the wrong way, a crossing outside 0 to 255, or a long walk); no figure"
  quit 1
end
.endc
