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

* One broken loop, its level stepped from run to run. Every ac analysis solves the operating
* point again, which takes seconds for this copy alone and minutes with a closed copy beside it.
vl l 0 0.4
xl l out fb vdda vddd 0 broken_loop

* Total gm: with the loop closed (no ac at the break), 1 A of ac into trim_p moves the output by
* 1/gm.
ig xl.xcore.trim_p 0 dc 0 ac 0

* output stage probe: a copy of MON (W=14 L=0.5) on the broken loop's gate and output
egate probe_g 0 xl.xcore.xamp.gn 0 1
edrain probe_d 0 out 0 1
xprobe probe_d probe_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=14 L=0.5 nf=1 ad=4.06 as=4.06 pd=28.58
+ ps=28.58 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0

.control
save out fb

* The margin at 0.4 and 2.8 V, and every 25 mV from 1.2 to 2.0 V. The least margin lies near
* where the tail steering hands over between the N and P pairs, under vmid (1.57 to 1.73 V over
* the supply range), and moves up when hot.
let mid_margin_deg = 360
let mid_level_v = 0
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
  echo "pm_at_$lv = $&pm"
  if $lv = 400
    let pm_0v4_deg = pm
    let gain_0v4 = tdb[0]
    set p0v4 = $curplot
  end
  if $lv = 1600
    let pm_1v6_deg = pm
    let crossover_mhz = fc/1e6
    let gain_1v6 = tdb[0]
    let quiescent = abs(@m.xprobe.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
    set out_quiescent = "$&quiescent"
    set p1v6 = $curplot
  end
  if $lv = 2800
    let pm_2v8_deg = pm
    let gain_2v8 = tdb[0]
    set p2v8 = $curplot
  end
  if $lv > 1000 and $lv < 2500
    if pm < mid_margin_deg
      let mid_margin_deg = pm
      let mid_level_v = level_v
    end
  end
end

let pm_0v4_deg = {$p0v4}.pm_0v4_deg
let pm_1v6_deg = {$p1v6}.pm_1v6_deg
let pm_2v8_deg = {$p2v8}.pm_2v8_deg
let phase_margin_deg = min(min(pm_0v4_deg, mid_margin_deg), pm_2v8_deg)
let crossover_mhz = {$p1v6}.crossover_mhz
let loop_gain_db = min(min({$p0v4}.gain_0v4, {$p1v6}.gain_1v6), {$p2v8}.gain_2v8)
echo "phase_margin_deg = $&phase_margin_deg"
echo "mid_margin_deg = $&mid_margin_deg"
echo "mid_level_v = $&mid_level_v"
echo "pm_0v4_deg = $&pm_0v4_deg"
echo "pm_1v6_deg = $&pm_1v6_deg"
echo "pm_2v8_deg = $&pm_2v8_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "loop_gain_db = $&loop_gain_db"
echo "out_quiescent_ua = $out_quiescent"

* loop gain and phase at 0.4, 1.6 and 2.8 V for the datasheet, in the run folder
let t1db = {$p0v4}.tdb
let t1ph = {$p0v4}.tph
let t2db = {$p1v6}.tdb
let t2ph = {$p1v6}.tph
let t3db = {$p2v8}.tdb
let t3ph = {$p2v8}.tph
set wr_singlescale
set wr_vecnames
wrdata loop.dat t1db t1ph t2db t2ph t3db t3ph

* total gm at 0.7, 1.6 and 2.5 V, the loop closed
alter @v.xl.vinject[acmag] = 0
alter @ig[acmag] = 1
foreach lv 700 1600 2500
  let level_v = $lv/1000
  alter vl dc = $&level_v
  ac lin 1 1 1
  let gm = 1e6/abs(v(out))
  echo "gm_at_$lv = $&gm"
  if $lv = 700
    set gm_0v7_us = "$&gm"
  end
  if $lv = 1600
    set gm_1v6_us = "$&gm"
  end
  if $lv = 2500
    set gm_2v5_us = "$&gm"
  end
end
echo "gm_0v7_us = $gm_0v7_us"
echo "gm_1v6_us = $gm_1v6_us"
echo "gm_2v5_us = $gm_2v5_us"
.endc
.end
