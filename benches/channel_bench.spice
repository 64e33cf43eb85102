* Whole channel on the outermost ramp taps, driving its column line

* supplies and references, 5 us ramp
vdda vdda 0 pwl(0 0 5u {vdd})
vddd vddd 0 pwl(0 0 5u {vddd})
bibias vdda ibias i=1u*(temper+273.15)/300.15*min(v(vdda)/3, 1)
ibias_trim vdda ibias_trim 30n

* the die's digital side
asrc [qck_v rst_n_v load_v di7_v di6_v di5_v di4_v di3_v di2_v di1_v di0_v
+ dco5_v dco4_v dco3_v dco2_v dco1_v dco0_v r5_v r4_v r3_v r2_v r1_v r0_v] die
adrive [qck_v rst_n_v load_v di7_v di6_v di5_v di4_v di3_v di2_v di1_v di0_v
+ dco5_v dco4_v dco3_v dco2_v dco1_v dco0_v]
+ [qck_s rst_n_s load_s di7_s di6_s di5_s di4_s di3_s di2_s di1_s di0_s
+ dco5_s dco4_s dco3_s dco2_s dco1_s dco0_s] die_pins
.model die_pins dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
xd_qck  qck_s  0 0 vddd vddd qck  sky130_fd_sc_hd__buf_4
xd_rst  rst_n_s 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2
xd_load load_s 0 0 vddd vddd load sky130_fd_sc_hd__buf_2
xd_di7 di7_s 0 0 vddd vddd di7 sky130_fd_sc_hd__buf_2
xd_di6 di6_s 0 0 vddd vddd di6 sky130_fd_sc_hd__buf_2
xd_di5 di5_s 0 0 vddd vddd di5 sky130_fd_sc_hd__buf_2
xd_di4 di4_s 0 0 vddd vddd di4 sky130_fd_sc_hd__buf_2
xd_di3 di3_s 0 0 vddd vddd di3 sky130_fd_sc_hd__buf_2
xd_di2 di2_s 0 0 vddd vddd di2 sky130_fd_sc_hd__buf_2
xd_di1 di1_s 0 0 vddd vddd di1 sky130_fd_sc_hd__buf_2
xd_di0 di0_s 0 0 vddd vddd di0 sky130_fd_sc_hd__buf_2
xd_dco5 dco5_s 0 0 vddd vddd dco5 sky130_fd_sc_hd__buf_2
xd_dco4 dco4_s 0 0 vddd vddd dco4 sky130_fd_sc_hd__buf_2
xd_dco3 dco3_s 0 0 vddd vddd dco3 sky130_fd_sc_hd__buf_2
xd_dco2 dco2_s 0 0 vddd vddd dco2 sky130_fd_sc_hd__buf_2
xd_dco1 dco1_s 0 0 vddd vddd dco1 sky130_fd_sc_hd__buf_2
xd_dco0 dco0_s 0 0 vddd vddd dco0 sky130_fd_sc_hd__buf_2

* ramp generator and buses
aramp [r5_v r4_v r3_v r2_v r1_v r0_v] [r5 r4 r3 r2 r1 r0] ramp_index
.model ramp_index dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n
xramp r5 r4 r3 r2 r1 r0 vrn vrp 0 ramp_buses

* channel and column
xch vdda vddd 0 ibias ibias_trim vrn vrp out
+ qck rst_n load di7 di6 di5 di4 di3 di2 di1 di0 dco5 dco4 dco3 dco2 dco1 dco0 cal_done channel
xcol out col_far 0 column_line
