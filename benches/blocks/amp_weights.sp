Interpolating amplifier weights at 0.7, 1.6 and 2.5 V

vdda vdda 0 {vdd}
vss vss 0 0
bib vdda ibias i=1u*(temper+273.15)/300.15
va in_a vss 1.6
vb in_b vss 1.6
vc in_c vss 1.6
itp trim_p vss 59n
itn trim_n vss 59n
xamp in_a in_b in_c out out trim_p trim_n ibias vbn vdda vss interpolating_amp
ccmp out vss 10f

* each weight is a 10 mV step on one input, so the operating point must be solved to microvolts
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
save out
set weight_error = 0
foreach level 0.7 1.6 2.5
  let up_value = $level + 0.01
  set up = $&up_value
  alter va dc = $level
  alter vb dc = $level
  alter vc dc = $level
  op
  let base_value = v(out)
  set base = $&base_value

  alter va dc = $up
  op
  let delta = v(out) - $base
  set da = $&delta
  alter va dc = $level
  alter vb dc = $up
  op
  let delta = v(out) - $base
  set db = $&delta
  alter vb dc = $level
  alter vc dc = $up
  op
  let delta = v(out) - $base
  set dc = $&delta
  alter vc dc = $level

  let total = $da + $db + $dc
  let error_a = abs($da/total/0.5 - 1)*100
  let error_b = abs($db/total/0.25 - 1)*100
  let error_c = abs($dc/total/0.25 - 1)*100
  let worst = max(max(max(error_a, error_b), error_c), $weight_error)
  set weight_error = $&worst
end
echo "weight_error_pct = $weight_error"
.endc
.end
