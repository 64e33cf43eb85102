Interpolating amplifier loop gain with the column load

.subckt column_load near far vss
c0 near vss 5p
r1 near n1 2.333k
c1 n1 vss 10p
r2 n1 n2 2.333k
c2 n2 vss 10p
r3 n2 far 2.334k
c3 far vss 5p
.ends

* one amplifier held at a level, its loop broken at fb by a series source
.subckt broken_amp level out fb vdda vss
bib vdda ibias i=1u*(temper+273.15)/300.15
vinject out fb dc 0 ac 1
* inputs held on their capacitors, charged through the closed switches (about 10 kohm)
rsa level in_a 10k
rsb level in_b 10k
rsc level in_c 10k
ca in_a vss 100f
cb in_b vss 100f
cc in_c vss 100f
xamp in_a in_b in_c fb out trim_p trim_n ibias vbn vss vdda vss vdda vdda vss interpolating_amp
itp trim_p vss 59n
itn trim_n vss 59n
xcol out far vss column_load
cw_out out vss 10f
.ends

vdda vdda 0 {vdd}
vss vss 0 0
vl l 0 0.4
x1 l out fb vdda vss broken_amp

* The margin at 0.4 and 2.8 V, and every 25 mV from 1.2 to 2.0 V, where the tail steering hands
* over between the N and P pairs and the margin is least; one copy, its level stepped by alter.
.control
save out fb
let phase_margin_deg = 360
let crossover_low = 1e12
let crossover_high = 0
let loop_gain_db = 1000
foreach lv 400 1200 1225 1250 1275 1300 1325 1350 1375 1400 1425 1450 1475 1500 1525 1550 1575 1600 1625 1650 1675 1700 1725 1750 1775 1800 1825 1850 1875 1900 1925 1950 1975 2000 2800
  let level_v = $lv/1000
  alter vl dc = $&level_v
  ac dec 40 1 100meg
  let t = -v(out)/v(fb)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=1
  meas ac ph find tph at=fc
  let pm = 180 + ph
  let gain = tdb[0]
  echo "pm_at_$lv = $&pm"
  if pm < phase_margin_deg
    let phase_margin_deg = pm
  end
  if fc < crossover_low
    let crossover_low = fc
  end
  if fc > crossover_high
    let crossover_high = fc
  end
  if gain < loop_gain_db
    let loop_gain_db = gain
  end
end
let crossover_low_mhz = crossover_low/1e6
let crossover_high_mhz = crossover_high/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_low_mhz = $&crossover_low_mhz"
echo "crossover_high_mhz = $&crossover_high_mhz"
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
