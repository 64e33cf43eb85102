Interpolating amplifier offset by level, for mismatch runs

vdda vdda 0 {vdd}
vss vss 0 0
bib vdda ibias i=1u*(temper+273.15)/300.15
va in_a vss 1.6
vb in_b vss 1.6
vc in_c vss 1.6
itp trim_p vss 59n
itn trim_n vss 59n
xamp in_a in_b in_c out out trim_p trim_n ibias vbn vss vdda vss vdda vdda vss interpolating_amp
ccmp out vss 10f

.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
save out
set index = 0
foreach level 0.7 1.6 2.5
  let next = $index + 1
  set index = $&next
  alter va dc = $level
  alter vb dc = $level
  alter vc dc = $level
  op
  let base_value = v(out)
  set base = $&base_value
  set base_$index = $&base_value
  alter itp dc = 0.479u
  alter itn dc = 0.371u
  op
  let gain_value = (v(out) - $base)*1e3/54
  set gain_$index = $&gain_value
  alter itp dc = 59n
  alter itn dc = 59n
end
let offset_1v6_mv = ($base_2 - 1.6)*1e3
let low_minus_mid_mv = ($base_1 - 0.7)*1e3 - offset_1v6_mv
let high_minus_mid_mv = ($base_3 - 2.5)*1e3 - offset_1v6_mv
* residual after a current trim that zeroes the code-128 offset, as calibration does
let residual_low_mv = ($base_1 - 0.7)*1e3 - offset_1v6_mv*$gain_1/$gain_2
let residual_high_mv = ($base_3 - 2.5)*1e3 - offset_1v6_mv*$gain_3/$gain_2
let trim_low_pct = ($gain_1/$gain_2 - 1)*100
let trim_high_pct = ($gain_3/$gain_2 - 1)*100
echo "offset_1v6_mv = $&offset_1v6_mv"
echo "low_minus_mid_mv = $&low_minus_mid_mv"
echo "high_minus_mid_mv = $&high_minus_mid_mv"
echo "residual_low_mv = $&residual_low_mv"
echo "residual_high_mv = $&residual_high_mv"
echo "trim_1v6_mv_per_na = $gain_2"
echo "trim_low_pct = $&trim_low_pct"
echo "trim_high_pct = $&trim_high_pct"
.endc
.end
