* camstair span: one whole line in every eighth of the range on the analog core, each after a distant code

.include $ROOT/spice/channel.spice
.include $ROOT/benches/ramp_bus.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
bibias vdda ibias i=1u*(temper+273.15)/300.15
ibias_trim vdda ibias_trim 30n

* controls as the logic would give them, and the ramp index
asrc [hold_v sel_a_v sel_b_v cal_en_v strobe_v swap_v trim4_v trim3_v trim2_v trim1_v trim0_v half_v
+ r5_v r4_v r3_v r2_v r1_v r0_v] controls
.model controls d_source input_file="$ROOT/build/vectors/span.vec"
adrive [hold_v sel_a_v sel_b_v cal_en_v strobe_v swap_v trim4_v trim3_v trim2_v trim1_v trim0_v half_v]
+ [hold sel_a sel_b cal_en strobe swap trim4 trim3 trim2 trim1 trim0 half] logic_pins
.model logic_pins dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
aramp [r5_v r4_v r3_v r2_v r1_v r0_v] [r5 r4 r3 r2 r1 r0] ramp_index
.model ramp_index dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n
xramp r5 r4 r3 r2 r1 r0 vrn vrp 0 ramp_buses

xcore vdda vddd 0 ibias ibias_trim vrn vrp out out
+ hold sel_a sel_b cal_en strobe swap 0 0 trim4 trim3 trim2 trim1 trim0 half vddd decision channel_core
xdecision decision 0 0 vddd vddd decision_r sky130_fd_sc_hd__buf_1
xcol out col_far 0 column_line

* XSPICE parts make ngspice tighten trtol to 1 for the whole run; the default of 7 is kept.
.option xtrtol=7

.control
save v(out)
set wr_singlescale
set wr_vecnames
tran 5n 33.65u
wrdata span.dat v(out)
.endc
.end
