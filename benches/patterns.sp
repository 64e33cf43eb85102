* camstair patterns: power-up calibration, H-stripe and H-bar lines, then a reset and a second calibration

.include $ROOT/spice/channel.spice
.include $ROOT/benches/ramp_bus.spice
.include $ROOT/benches/channel_bench.spice
.model channel_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/channel_ctrl.vvp"]
.model die d_source input_file="$ROOT/build/vectors/patterns.vec"

* XSPICE parts make ngspice tighten trtol to 1 for the whole run; the default of 7 is kept.
.option xtrtol=7

.control
save v(out) v(cal_done) v(vddd) v(xch.decision) v(xch.trim4_q) v(xch.trim3_q) v(xch.trim2_q)
+ v(xch.trim1_q) v(xch.trim0_q) v(xch.half_q) v(vrn) v(xch.xcore.xamp.vmid) v(xch.strobe_q) v(ibias_trim)
+ v(xch.xcore.xtrim.unit_gate) v(xch.force_n_q) v(xch.force_p_q)
set wr_singlescale
set wr_vecnames
* every node starts at 0 V, as at power-up, so slow bias nodes show
tran 5n 79.7u uic
wrdata patterns.dat v(out) v(cal_done) v(vddd) v(xch.decision) v(xch.trim4_q) v(xch.trim3_q)
+ v(xch.trim2_q) v(xch.trim1_q) v(xch.trim0_q) v(xch.half_q) v(vrn) v(xch.xcore.xamp.vmid)
+ v(xch.strobe_q) v(ibias_trim) v(xch.xcore.xtrim.unit_gate) v(xch.force_n_q) v(xch.force_p_q)
.endc
.end
