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
vl1 l1 0 0.4
vl2 l2 0 1.6
vl3 l3 0 2.8
x1 l1 out1 fb1 vdda vss broken_amp
x2 l2 out2 fb2 vdda vss broken_amp
x3 l3 out3 fb3 vdda vss broken_amp

.control
save out1 fb1 out2 fb2 out3 fb3
op
ac dec 40 1 100meg
let t1 = -v(out1)/v(fb1)
let t2 = -v(out2)/v(fb2)
let t3 = -v(out3)/v(fb3)
let t1db = db(t1)
let t2db = db(t2)
let t3db = db(t3)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let t3ph = 180/pi*cph(t3)
meas ac fc1 when t1db=0 fall=1
meas ac fc2 when t2db=0 fall=1
meas ac fc3 when t3db=0 fall=1
meas ac ph1 find t1ph at=fc1
meas ac ph2 find t2ph at=fc2
meas ac ph3 find t3ph at=fc3
let phase_margin_deg = min(min(180 + ph1, 180 + ph2), 180 + ph3)
let crossover_low_mhz = min(min(fc1, fc2), fc3)/1e6
let crossover_high_mhz = max(max(fc1, fc2), fc3)/1e6
let loop_gain_db = min(min(t1db[0], t2db[0]), t3db[0])
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_low_mhz = $&crossover_low_mhz"
echo "crossover_high_mhz = $&crossover_high_mhz"
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
