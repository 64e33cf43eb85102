* camstair loop: amplifier loop gain with its sampling network, comparator and column line

.include $ROOT/spice/channel.spice
.include $ROOT/benches/ramp_bus.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Loop broken at fb by a series source, since fb only meets follower gates. The capacitors
* track the level, the trim sits at midscale and the comparator is off.
.subckt broken_loop level out fb vdda vddd vss
bibias vdda ibias i=1u*(temper+273.15)/300.15
ibias_trim vdda ibias_trim 30n
vinject out fb dc 0 ac 1
xcore vdda vddd vss ibias ibias_trim level level out fb
+ vss vss vss vss vss vss vss vss vddd vss vss vss vss vss vddd decision channel_core
xdecision decision vss vss vddd vddd decision_r sky130_fd_sc_hd__buf_1
xcol out far vss column_line
.ends

vl1 l1 0 0.4
vl2 l2 0 1.6
vl3 l3 0 2.8
vg1 g1 0 0.7
vg2 g2 0 1.6
vg3 g3 0 2.5
xl1 l1 out1 fb1 vdda vddd 0 broken_loop
xl2 l2 out2 fb2 vdda vddd 0 broken_loop
xl3 l3 out3 fb3 vdda vddd 0 broken_loop
xg1 g1 outg1 fbg1 vdda vddd 0 broken_loop
xg2 g2 outg2 fbg2 vdda vddd 0 broken_loop
xg3 g3 outg3 fbg3 vdda vddd 0 broken_loop

* Total gm: with the loop closed, 1 A of ac into trim_p moves the output by 1/gm.
ig1 xg1.xcore.trim_p 0 dc 0 ac 0
ig2 xg2.xcore.trim_p 0 dc 0 ac 0
ig3 xg3.xcore.trim_p 0 dc 0 ac 0

* output stage probe: a copy of MON (W=14 L=0.5) on the 1.6 V amplifier's gate and output
egate probe_g 0 xl2.xcore.xamp.gn 0 1
edrain probe_d 0 out2 0 1
xprobe probe_d probe_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=14 L=0.5 nf=1 ad=4.06 as=4.06 pd=28.58
+ ps=28.58 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0

.control
save out1 fb1 out2 fb2 out3 fb3 outg1 outg2 outg3
* Every ac analysis solves the slow operating point again, so there is one: the gm copies are
* closed and driven at trim_p in the same sweep as the broken loops, and the probe's quiescent
* current is read from that operating point afterwards.
alter @v.xg1.vinject[acmag] = 0
alter @v.xg2.vinject[acmag] = 0
alter @v.xg3.vinject[acmag] = 0
alter @ig1[acmag] = 1
alter @ig2[acmag] = 1
alter @ig3[acmag] = 1
ac dec 40 1 100meg
let quiescent = abs(@m.xprobe.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
set out_quiescent = "$&quiescent"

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
let pm_0v4_deg = 180 + ph1
let pm_1v6_deg = 180 + ph2
let pm_2v8_deg = 180 + ph3
let phase_margin_deg = min(min(pm_0v4_deg, pm_1v6_deg), pm_2v8_deg)
let crossover_mhz = fc2/1e6
let gain1 = t1db[0]
let gain2 = t2db[0]
let gain3 = t3db[0]
let loop_gain_db = min(min(gain1, gain2), gain3)

echo "phase_margin_deg = $&phase_margin_deg"
echo "pm_0v4_deg = $&pm_0v4_deg"
echo "pm_1v6_deg = $&pm_1v6_deg"
echo "pm_2v8_deg = $&pm_2v8_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "loop_gain_db = $&loop_gain_db"
echo "out_quiescent_ua = $out_quiescent"

let gm_0v7_us = 1e6/abs(v(outg1)[0])
let gm_1v6_us = 1e6/abs(v(outg2)[0])
let gm_2v5_us = 1e6/abs(v(outg3)[0])
echo "gm_0v7_us = $&gm_0v7_us"
echo "gm_1v6_us = $&gm_1v6_us"
echo "gm_2v5_us = $&gm_2v5_us"

* loop gain and phase for the datasheet, in the run folder
set wr_singlescale
set wr_vecnames
wrdata loop.dat t1db t1ph t2db t2ph t3db t3ph
.endc
.end
