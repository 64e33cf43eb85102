* Whole channel on the outermost ramp taps, driving its column line

* supplies and references, 5 us ramp; the references rise with vdda
vdda vdda 0 pwl(0 0 5u {vdd})
vddd vddd 0 pwl(0 0 5u {vddd})
bibias vdda ibias i=1u*(temper+273.15)/300.15*min(v(vdda)/3, 1)
bibias_trim vdda ibias_trim i=30n*min(v(vdda)/3, 1)
* the die's wiring on ibias_trim, the most that the datasheet allows
cwire_trim ibias_trim 0 50f

* the die's digital side
asrc [qck rst_n load di7 di6 di5 di4 di3 di2 di1 di0
+ dco5 dco4 dco3 dco2 dco1 dco0 r5_v r4_v r3_v r2_v r1_v r0_v] die

* ramp generator and buses
aramp [r5_v r4_v r3_v r2_v r1_v r0_v] [r5 r4 r3 r2 r1 r0] ramp_index
.model ramp_index dac_bridge out_low=0 out_high=1 t_rise=2n t_fall=2n
xramp r5 r4 r3 r2 r1 r0 vrn vrp 0 ramp_buses

* channel and column
xch vdda vddd 0 ibias ibias_trim vrn vrp out
+ qck rst_n load di7 di6 di5 di4 di3 di2 di1 di0 dco5 dco4 dco3 dco2 dco1 dco0 cal_done channel
xcol out col_far 0 column_line
