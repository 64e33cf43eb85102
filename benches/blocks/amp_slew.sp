Interpolating amplifier full-range step with the column load

.subckt column_load near far vss
c0 near vss 5p
r1 near n1 2.33k
c1 n1 vss 10p
r2 n1 n2 2.33k
c2 n2 vss 10p
r3 n2 far 2.33k
c3 far vss 5p
.ends

vdda vdda 0 {vdd}
vss vss 0 0
bib vdda ibias i=1u*(temper+273.15)/300.15
vin in vss pulse(0.4 2.8 1u 10n 10n 5u 12u)
itp trim_p vss 59n
itn trim_n vss 59n
xamp in in in out out trim_p trim_n ibias vbn vss vdda vss vdda vdda vss interpolating_amp
xcol out far vss column_load
ccmp out vss 10f

.control
save out far
tran 2n 12u
meas tran up_20 when v(out)=0.88 rise=1
meas tran up_80 when v(out)=2.32 rise=1
meas tran down_80 when v(out)=2.32 fall=1
meas tran down_20 when v(out)=0.88 fall=1
let error_up = abs(v(out) - 2.8)
let error_down = abs(v(out) - 0.4)
meas tran up_settled when error_up=1m cross=last from=1u to=6u
meas tran down_settled when error_down=1m cross=last from=6u to=12u
let slew_up_v_per_us = 1.44/(up_80 - up_20)/1e6
let slew_down_v_per_us = 1.44/(down_20 - down_80)/1e6
let settle_up_us = (up_settled - 1u)*1e6
let settle_down_us = (down_settled - 6u)*1e6
echo "slew_up_v_per_us = $&slew_up_v_per_us"
echo "slew_down_v_per_us = $&slew_down_v_per_us"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
.endc
.end
