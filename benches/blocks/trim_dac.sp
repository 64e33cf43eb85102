trim_dac code sweep, 64 (code, half) states
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vdd_analog vdda 0 {vdd}
vdd_logic vddd 0 {vddd}
vdd_kit vddk 0 {vddd}

* reference current
iref vdda ibias_trim 30n

* state index s = 2*code + half, decoded into logic levels
vstate state 0 0
bhalf halfin 0 v = {vddd} * (floor(v(state) + 0.25) - 2 * floor((v(state) + 0.25) / 2))
b0 bit0 0 v = {vddd} * (floor((v(state) + 0.25) / 2) - 2 * floor((v(state) + 0.25) / 4))
b1 bit1 0 v = {vddd} * (floor((v(state) + 0.25) / 4) - 2 * floor((v(state) + 0.25) / 8))
b2 bit2 0 v = {vddd} * (floor((v(state) + 0.25) / 8) - 2 * floor((v(state) + 0.25) / 16))
b3 bit3 0 v = {vddd} * (floor((v(state) + 0.25) / 16) - 2 * floor((v(state) + 0.25) / 32))
b4 bit4 0 v = {vddd} * (floor((v(state) + 0.25) / 32) - 2 * floor((v(state) + 0.25) / 64))

* kit buffers
xbh halfin 0 0 vddk vddk half sky130_fd_sc_hd__buf_2
xb0 bit0 0 0 vddk vddk trim0 sky130_fd_sc_hd__buf_2
xb1 bit1 0 0 vddk vddk trim1 sky130_fd_sc_hd__buf_2
xb2 bit2 0 0 vddk vddk trim2 sky130_fd_sc_hd__buf_2
xb3 bit3 0 0 vddk vddk trim3 sky130_fd_sc_hd__buf_2
xb4 bit4 0 0 vddk vddk trim4 sky130_fd_sc_hd__buf_2

* summing nodes held by sources
voutp outp 0 2.9
voutn outn 0 2.9

* precharge off, as after reset
xdut trim4 trim3 trim2 trim1 trim0 half 0 outp outn ibias_trim 0 vdda vddd 0 trim_dac

.control
dc vstate 0 63 1
let diff = (-i(voutp) + i(voutn)) * 1e9
let total = (-i(voutp) - i(voutn)) * 1e9
let unit_na = (diff[63] - diff[0]) / 63
let step_na = 2 * unit_na
let worst = 0
let mono = 1
let s = 0
while s < 63
  if diff[s + 1] <= diff[s]
    let mono = 0
  end
  if s < 62
    let err = abs((diff[s + 2] - diff[s]) / step_na - 1)
    if err > worst
      let worst = err
    end
  end
  let s = s + 1
end
let dnl_lsb = worst
let monotonic = mono
let total_na = maximum(total)
echo "unit_na = $&unit_na"
echo "step_na = $&step_na"
echo "dnl_lsb = $&dnl_lsb"
echo "monotonic = $&monotonic"
echo "total_na = $&total_na"

* full scale at both ends of the output range
alter voutp dc = 1.3
alter voutn dc = 1.3
dc vstate 0 63 63
let low = (-i(voutp) + i(voutn)) * 1e9
let low_span = low[1] - low[0]
set low_span = "$&low_span"
alter voutp dc = 3.1
alter voutn dc = 3.1
dc vstate 0 63 63
let high = (-i(voutp) + i(voutn)) * 1e9
let compliance_pct = 100 * abs((high[1] - high[0]) - $low_span) / $low_span
echo "compliance_pct = $&compliance_pct"
.endc
.end
