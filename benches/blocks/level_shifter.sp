* level_shifter: delay, static current and power-up state

* switching copy, steady supplies
vdda  vdda  0 {vdd}
vddd  vddd  0 {vddd}
vdrive drive 0 pulse(0 {vddd} 20n 100p 100p 40n 100n)
xbuf  drive vss vss vddd vddd in sky130_fd_sc_hd__buf_2
vvss  vss 0 0
xdut  in out outb vddd vdda vss level_shifter
cout  out  0 20f
coutb outb 0 20f

* power-up copy: vdda ramps over 5 us, vddd follows 2 us later
vdda2 vdda2 0 pwl(0 0 5u {vdd})
vddd2 vddd2 0 pwl(0 0 2u 0 7u {vddd})
xbuf2 vss vss vss vddd2 vddd2 in2 sky130_fd_sc_hd__buf_2
xdut2 in2 out2 outb2 vddd2 vdda2 vss level_shifter
cout2  out2  0 20f
coutb2 outb2 0 20f

.save v(in) v(out) v(outb) i(vdda) v(vdda) v(vddd) v(out2) v(outb2) v(vdda2)

.control
tran 5p 100n
let half_in = v(vddd)[0]/2
let half_out = v(vdda)[0]/2
meas tran rise_out trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran rise_outb trig v(in) val=$&half_in rise=1 targ v(outb) val=$&half_out fall=1
meas tran fall_out trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran fall_outb trig v(in) val=$&half_in fall=1 targ v(outb) val=$&half_out rise=1
meas tran idd_low avg i(vdda) from=10n to=19n
meas tran idd_high avg i(vdda) from=50n to=59n
let delay_rise = 1e9 * max(rise_out, rise_outb)
let delay_fall = 1e9 * max(fall_out, fall_outb)
meas tran cross_out_r when v(out)=$&half_out rise=1
meas tran cross_outb_f when v(outb)=$&half_out fall=1
meas tran cross_out_f when v(out)=$&half_out fall=1
meas tran cross_outb_r when v(outb)=$&half_out rise=1
let skew = 1e12 * max(abs(cross_out_r - cross_outb_f), abs(cross_out_f - cross_outb_r))
let static = 1e9 * max(abs(idd_low), abs(idd_high))
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "static_na = $&static"
echo "skew_ps = $&skew"

reset
tran 1n 8u
meas tran out_peak max v(out2) from=0 to=8u
meas tran outb_end find v(outb2) at=8u
let supply_end = v(vdda2)[length(v(vdda2))-1]
let ok = (out_peak lt 0.3) and (outb_end gt supply_end - 0.3)
echo "out_peak_v = $&out_peak"
echo "powerup_ok = $&ok"
.endc
.end
