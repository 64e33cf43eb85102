* camstair idle: calibration, one line of code 128, supply current after the hold

.include $ROOT/spice/channel.spice
.include $ROOT/benches/ramp_bus.spice
.include $ROOT/benches/channel_bench.spice
.model channel_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/channel_ctrl.vvp"]
.model die d_source input_file="$ROOT/build/vectors/idle.vec"

* XSPICE parts make ngspice tighten trtol to 1 for the whole run; the default of 7 is kept.
.option xtrtol=7

.control
save i(vdda) v(cal_done) v(vddd) v(xch.xcore.cal_en_h)
set wr_singlescale
set wr_vecnames
* every node starts at 0 V, as at power-up
tran 5n 28.8u uic
wrdata idle.dat i(vdda) v(cal_done) v(vddd) v(xch.xcore.cal_en_h)
.endc
.end
