Interpolating amplifier DC figures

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

* weights come from 10 mV steps, so the operating point must be solved to microvolts
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
save out i(vdda) vdda

* supply at midrange
op
let supply_ua = -i(vdda)*1e6
echo "supply_ua = $&supply_ua"
let rail_value = v(vdda)
set rail = $&rail_value

* offset, weights and trim at each level
set weight_error = 0
set index = 1
foreach level 0.4 0.7 1.6 2.5 2.8
  let up_value = $level + 0.01
  set up = $&up_value
  if $index = 1
    set name = "0v4"
  end
  if $index = 2
    set name = "0v7"
  end
  if $index = 3
    set name = "1v6"
  end
  if $index = 4
    set name = "2v5"
  end
  if $index = 5
    set name = "2v8"
  end
  let next = $index + 1
  set index = $&next
  alter va dc = $level
  alter vb dc = $level
  alter vc dc = $level
  op
  let base_value = v(out)
  set base = $&base_value
  let offset = (v(out) - $level)*1e3
  echo "offset_{$name}_mv = $&offset"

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

  if $index = 3 | $index = 4 | $index = 5
    alter itp dc = 0.479u
    alter itn dc = 0.371u
    op
    let trim = (v(out) - $base)*1e3/54
    echo "trim_{$name}_mv_per_na = $&trim"
    alter itp dc = 59n
    alter itn dc = 59n
  end
end
echo "weight_error_pct = $weight_error"

* trim sensitivity across the range, as a measure of total gm
set trim_low = 1e9
set trim_high = 0
foreach level 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8
  alter va dc = $level
  alter vb dc = $level
  alter vc dc = $level
  op
  let base_value = v(out)
  set base = $&base_value
  alter itp dc = 0.479u
  alter itn dc = 0.371u
  op
  let trim = (v(out) - $base)*1e3/54
  let low = min(trim, $trim_low)
  let high = max(trim, $trim_high)
  set trim_low = $&low
  set trim_high = $&high
  alter itp dc = 59n
  alter itn dc = 59n
end
let gm_spread = ($trim_high - $trim_low)/($trim_high + $trim_low)*100
echo "gm_spread_pct = $&gm_spread"

* swing to the rails
alter va dc = 0
alter vb dc = 0
alter vc dc = 0
op
let out_min_v = v(out)
echo "out_min_v = $&out_min_v"
alter va dc = $rail
alter vb dc = $rail
alter vc dc = $rail
op
let out_max_v = v(out)
echo "out_max_v = $&out_max_v"
.endc
.end
