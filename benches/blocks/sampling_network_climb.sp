* sampling_network: held node's movement while the ramp buses climb on, every path and code
.include $ROOT/build/level_shifter.spice

.param level=0.4 code=0
* movements are read to 10 uV, so the tolerances are tightened
.option reltol=1e-5 vntol=1e-8 abstol=1e-15

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvss vss 0 0

* ramp buses: 37.5 mV steps every 35 ns (1.07 V/us), one at 100 ns and the hold 27 ns later.
* The climb is a PWL of offsets on top of a DC level, so one deck serves every level.
vlevn basen 0 {level-0.0375}
vlevp basep 0 {level}
vstairn busn basen pwl(
+ 0 0 100n 0 100.2n 0.0375 135n 0.0375 135.2n 0.0750 170n 0.0750
+ 170.2n 0.1125 205n 0.1125 205.2n 0.1500 240n 0.1500 240.2n 0.1875 275n 0.1875
+ 275.2n 0.2250 310n 0.2250 310.2n 0.2625 345n 0.2625 345.2n 0.3000 380n 0.3000
+ 380.2n 0.3375 415n 0.3375 415.2n 0.3750 450n 0.3750 450.2n 0.4125 485n 0.4125
+ 485.2n 0.4500 520n 0.4500 520.2n 0.4875 555n 0.4875 555.2n 0.5250 590n 0.5250
+ 590.2n 0.5625 625n 0.5625 625.2n 0.6000 660n 0.6000 660.2n 0.6375 695n 0.6375
+ 695.2n 0.6750 730n 0.6750 730.2n 0.7125 765n 0.7125 765.2n 0.7500 800n 0.7500
+ 800.2n 0.7875 835n 0.7875 835.2n 0.8250 870n 0.8250 870.2n 0.8625 905n 0.8625
+ 905.2n 0.9000 940n 0.9000 940.2n 0.9375 975n 0.9375 975.2n 0.9750 1010n 0.9750
+ 1010.2n 1.0125 1045n 1.0125 1045.2n 1.0500 1080n 1.0500 1080.2n 1.0875 1115n 1.0875
+ 1115.2n 1.1250 1150n 1.1250 1150.2n 1.1625)
estairp busp basep busn basen 1
rbusn busn vrn 100
rbusp busp vrp 100

* controls through kit buffers and level shifters
vhold hold_in 0 pwl(0 0 127n 0 127.1n {vddd})
vsel sel_in 0 {code*vddd}
xbuf1 hold_in vss vss vddd vddd hold_lv sky130_fd_sc_hd__buf_2
xbuf2 sel_in vss vss vddd vddd sel_a_lv sky130_fd_sc_hd__buf_2
xbuf3 sel_in vss vss vddd vddd sel_b_lv sky130_fd_sc_hd__buf_2
xls1 hold_lv hold hold_b vddd vdda vss level_shifter
xls2 sel_a_lv sel_a sel_a_b vddd vdda vss level_shifter
xls3 sel_b_lv sel_b sel_b_b vddd vdda vss level_shifter

xdut vrn vrp hold hold_b sel_a sel_a_b sel_b sel_b_b in_a in_b in_c vdda vss sampling_network

* follower gates of the amplifier
cload_a in_a 0 8f
cload_b in_b 0 8f
cload_c in_c 0 8f

.save v(busn) v(busp) v(hold) v(in_a) v(in_b) v(in_c) v(vdda)

* The first step after the hold comes about 7 ns after it, so the held value is read
* 5 ns after the hold and again 1 us after it. Levels 0.4 and 1.6 V climb to 1.5 and 2.7 V.
.control
setplot const
let moves = 0 * vector(12)
let climbs = 0 * vector(4)
let n = 0
let m = 0
foreach lev 0.4 1.6
  foreach sel 0 1
    alterparam level = $lev
    alterparam code = $sel
    reset
    tran 50p 1.14u 0 1n
    let half = v(vdda)[0]/2
    meas tran t_hold when v(hold)=$&half rise=1
    let t_start = t_hold + 5n
    let t_end = t_hold + 1.0u
    meas tran bus_start find v(busn) at=$&t_start
    meas tran bus_end find v(busn) at=$&t_end
    let const.climbs[const.m] = bus_end - bus_start
    let const.m = const.m + 1
    foreach path a b c
      meas tran v_start find v(in_$path) at=$&t_start
      meas tran v_end find v(in_$path) at=$&t_end
      let const.moves[const.n] = 1000 * (v_end - v_start)
      let const.n = const.n + 1
    end
  end
end

* index = 6 * level + 3 * code + path
setplot const
print moves climbs
let move = maximum(abs(moves))
let climb = minimum(climbs)
echo "held_move_mv = $&move"
echo "bus_climb_v = $&climb"
.endc
.end
