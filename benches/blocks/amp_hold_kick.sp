Interpolating amplifier settling onto its floating inputs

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
itp trim_p vss 59n
itn trim_n vss 59n
xamp in_a in_b in_c out out trim_p trim_n ibias vbn vss vdda vss vdda vdda vss interpolating_amp
xcol out far vss column_load
ccmp out vss 10f

* held inputs on ideal 100 fF capacitors, as the sampling network leaves them
ca in_a vss 100f
cb in_b vss 100f
cc in_c vss 100f

* The output starts 110 mV below the inputs, as it is at the hold while it still trails
* the ramp, and the inputs float from the first step on.
.ic v(in_a)=1.6 v(in_b)=1.6 v(in_c)=1.6 v(out)=1.49

.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
save in_a in_b in_c out
tran 1n 1u
meas tran end_a find v(in_a) at=1u
meas tran end_b find v(in_b) at=1u
meas tran end_c find v(in_c) at=1u
meas tran end_out find v(out) at=1u
let move = (2*(end_a - 1.6) + (end_b - 1.6) + (end_c - 1.6))/4*1e3
let hold_move_mv = abs(move)
let settle_mv = (end_out - 1.6)*1e3
echo "hold_move_signed_mv = $&move"
echo "hold_move_mv = $&hold_move_mv"
echo "output_error_mv = $&settle_mv"
.endc
.end
