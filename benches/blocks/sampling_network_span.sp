* sampling_network: pedestal change over 0.4 to 2.8 V, every path and code
.include $ROOT/build/level_shifter.spice

.param level=0.4 code=0
* pedestals are read to 10 uV, so the tolerances are tightened
.option reltol=1e-5 vntol=1e-8 abstol=1e-15

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvss vss 0 0

* ramp buses: a 37.5 mV step at 100 ns, the hold 27 ns later
vbusn busn 0 pwl(0 {level-0.0375} 100n {level-0.0375} 100.2n {level})
vbusp busp 0 pwl(0 {level} 100n {level} 100.2n {level+0.0375})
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

.control
setplot const
let peds = 0 * vector(30)
let n = 0
foreach lev 0.4 1.2 1.6 2.0 2.8
  foreach sel 0 1
    alterparam level = $lev
    alterparam code = $sel
    reset
    tran 50p 1.2u 0 1n
    let half = v(vdda)[0]/2
    meas tran t_hold when v(hold)=$&half rise=1
    let t_end = t_hold + 1.0u
    meas tran vrn_h find v(busn) at=$&t_hold
    meas tran vrp_h find v(busp) at=$&t_hold
    let bus_a = $sel * vrp_h + (1 - $sel) * vrn_h
    let bus_b = bus_a
    let bus_c = vrn_h
    foreach path a b c
      meas tran v_end find v(in_$path) at=$&t_end
      let const.peds[const.n] = 1000 * (v_end - bus_$path)
      let const.n = const.n + 1
    end
  end
end

* index = 6 * level + 3 * code + path; the change is the spread over the five levels for each
* code and path, since the pedestal bows in mid-range
setplot const
print peds
let pedestal = maximum(abs(peds))
let span = 0
let k = 0
while k lt 6
  let low = peds[k]
  let high = peds[k]
  let j = 1
  while j lt 5
    let value = peds[k + 6 * j]
    let low = (value lt low) ? value : low
    let high = (value gt high) ? value : high
    let j = j + 1
  end
  let change = high - low
  let span = (change gt span) ? change : span
  let k = k + 1
end
echo "pedestal_mv = $&pedestal"
echo "pedestal_span_mv = $&span"
.endc
.end
