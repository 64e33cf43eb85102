Interpolating amplifier kickback onto the held capacitors

.subckt column_load near far vss
c0 near vss 5p
r1 near n1 2.33k
c1 n1 vss 10p
r2 n1 n2 2.33k
c2 n2 vss 10p
r3 n2 far 2.33k
c3 far vss 5p
.ends

* one channel held at a given ramp level; the ramp runs at 37.5 mV per 35 ns
.subckt held_channel ramp hold vdda vss
bib vdda ibias i=1u*(temper+273.15)/300.15
sa ramp in_a hold vss sample
sb ramp in_b hold vss sample
sc ramp in_c hold vss sample
ca in_a vss 100f
cb in_b vss 100f
cc in_c vss 100f
xamp in_a in_b in_c out out trim_p trim_n ibias vbn vss vdda vss vdda vdda vss interpolating_amp
itp trim_p vss 59n
itn trim_n vss 59n
xcol out far vss column_load
ccmp out vss 10f
.model sample sw vt=0.5 vh=0 ron=1k roff=1e14
.ends

vdda vdda 0 {vdd}
vss vss 0 0
vramp ramp vss pwl(0 0.4 0.5u 0.4 2.74u 2.8)
vhold1 hold1 vss pwl(0 1 0.78u 1 0.781u 0)
vhold2 hold2 vss pwl(0 1 1.62u 1 1.621u 0)
vhold3 hold3 vss pwl(0 1 2.46u 1 2.461u 0)
x1 ramp hold1 vdda vss held_channel
x2 ramp hold2 vdda vss held_channel
x3 ramp hold3 vdda vss held_channel

* the kick is a fraction of a millivolt on a 2.5 V node, so the solution must be tight
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
save ramp x1.in_a x1.out x2.in_a x2.out x3.in_a x3.out x1.in_b x2.in_b x3.in_b
tran 1n 8u
meas tran lag_1v6 find v(x2.in_a) at=1.62u
meas tran out_1v6 find v(x2.out) at=1.62u
* the switches open halfway down the hold edge; the ramp value there is what was sampled
meas tran start1 find v(ramp) at=0.7805u
meas tran end1 find v(x1.in_a) at=7.9u
meas tran start2 find v(ramp) at=1.6205u
meas tran end2 find v(x2.in_a) at=7.9u
meas tran start3 find v(ramp) at=2.4605u
meas tran end3 find v(x3.in_a) at=7.9u
meas tran startb2 find v(ramp) at=1.6205u
meas tran endb2 find v(x2.in_b) at=7.9u
let output_lag_mv = (lag_1v6 - out_1v6)*1e3
let kick1 = abs(end1 - start1)*1e3
let kick2 = abs(end2 - start2)*1e3
let kick3 = abs(end3 - start3)*1e3
let kickb = abs(endb2 - startb2)*1e3
let kickback_mv = max(max(max(kick1, kick2), kick3), kickb)
echo "output_lag_mv = $&output_lag_mv"
echo "kickback_0v7_mv = $&kick1"
echo "kickback_1v6_mv = $&kick2"
echo "kickback_2v5_mv = $&kick3"
echo "kickback_mv = $&kickback_mv"
.endc
.end
