Interpolating amplifier: held-node error after a staircase ramp, output coming from far away

.subckt column_load near far vss
c0 near vss 5p
r1 near n1 2.33k
c1 n1 vss 10p
r2 n1 n2 2.33k
c2 n2 vss 10p
r3 n2 far 2.33k
c3 far vss 5p
.ends

* One channel. The output starts at the previous line's level; the bus resets to Vr(0) for
* the 210 ns of T1, then climbs 37.5 mV a step, each step 8 ns after the clock edge.
.subckt stair_channel hold vdda vss params: start=2.8 steps=8
bib vdda ibias i=1u*(temper+273.15)/300.15
bstair src vss v = time < 0.1n ? {start} : 0.4 + 0.0375*min(floor(max(time - 218n, 0)/35n + 1)*(time > 218n), 63)
rbus src bus 6k
cbus bus vss 1p
sa bus in_a hold vss sample
sb bus in_b hold vss sample
sc bus in_c hold vss sample
ca in_a vss 100f
cb in_b vss 100f
cc in_c vss 100f
xamp in_a in_b in_c out out trim_p trim_n ibias vbn vss vdda vss vdda vdda vss interpolating_amp
itp trim_p vss 59n
itn trim_n vss 59n
xcol out far vss column_load
.model sample sw vt=0.5 vh=0 ron=1k roff=1e14
.ends

vdda vdda 0 {vdd}
vss vss 0 0
* holds 27 ns after the step that reaches the code: step k lands at 218 ns + (k-1)*35 ns
vh1 h1 vss pwl(0 1 0.49u 1 0.4901u 0)
vh2 h2 vss pwl(0 1 0.91u 1 0.9101u 0)
vh3 h3 vss pwl(0 1 1.33u 1 1.3301u 0)
vh4 h4 vss pwl(0 1 2.17u 1 2.1701u 0)
x1 h1 vdda vss stair_channel start=2.8
x2 h2 vdda vss stair_channel start=2.8
x3 h3 vdda vss stair_channel start=0.4
x4 h4 vdda vss stair_channel start=0.4
x5 h3 vdda vss stair_channel start=2.8

.option reltol=1e-5 vntol=1e-8 abstol=1e-14
.ic v(x1.out)=2.8 v(x2.out)=2.8 v(x5.out)=2.8 v(x3.out)=0.4 v(x4.out)=0.4

.control
save x2.xamp.np_a x2.xamp.pn_a x2.xamp.tn1 x2.xamp.tp1 x2.xamp.np_f x2.xamp.pn_f x1.in_a x1.out x1.bus x2.in_a x2.out x2.bus x3.in_a x3.out x3.bus x4.in_a x4.out x4.bus x5.in_a x5.out x5.bus
tran 2n 3.4u
wrdata stair.dat v(x2.bus) v(x2.in_a) v(x2.out) v(x2.xamp.np_a) v(x2.xamp.pn_a) v(x2.xamp.tn1) v(x2.xamp.tp1)
meas tran bus_1 find v(x1.bus) at=0.49u
meas tran in_1 find v(x1.in_a) at=3.35u
meas tran out_1 find v(x1.out) at=3.35u
let kick_1_mv = (in_1 - bus_1)*1e3
let error_1_mv = (out_1 - bus_1)*1e3
echo "kick_1_mv = $&kick_1_mv"
echo "error_1_mv = $&error_1_mv"
meas tran bus_2 find v(x2.bus) at=0.91u
meas tran in_2 find v(x2.in_a) at=3.35u
meas tran out_2 find v(x2.out) at=3.35u
let kick_2_mv = (in_2 - bus_2)*1e3
let error_2_mv = (out_2 - bus_2)*1e3
echo "kick_2_mv = $&kick_2_mv"
echo "error_2_mv = $&error_2_mv"
meas tran bus_3 find v(x3.bus) at=1.33u
meas tran in_3 find v(x3.in_a) at=3.35u
meas tran out_3 find v(x3.out) at=3.35u
let kick_3_mv = (in_3 - bus_3)*1e3
let error_3_mv = (out_3 - bus_3)*1e3
echo "kick_3_mv = $&kick_3_mv"
echo "error_3_mv = $&error_3_mv"
meas tran bus_4 find v(x4.bus) at=2.17u
meas tran in_4 find v(x4.in_a) at=3.35u
meas tran out_4 find v(x4.out) at=3.35u
let kick_4_mv = (in_4 - bus_4)*1e3
let error_4_mv = (out_4 - bus_4)*1e3
echo "kick_4_mv = $&kick_4_mv"
echo "error_4_mv = $&error_4_mv"
meas tran bus_5 find v(x5.bus) at=1.33u
meas tran in_5 find v(x5.in_a) at=3.35u
meas tran out_5 find v(x5.out) at=3.35u
let kick_5_mv = (in_5 - bus_5)*1e3
let error_5_mv = (out_5 - bus_5)*1e3
echo "kick_5_mv = $&kick_5_mv"
echo "error_5_mv = $&error_5_mv"
.endc
.end
