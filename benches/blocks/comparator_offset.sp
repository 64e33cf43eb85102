comparator input offset, slow ramps up and down with a strobe every 250 ns
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option reltol=1e-5 vntol=1e-7 abstol=1e-13

* supplies
vsa vdda 0 {vdd}
vsd vddd 0 {vddd}
vbench vbias 0 {vdd}
vkit vddk 0 {vddd}

* bias
bib vbias vbn i=0.5u*(temper+273.15)/300.15
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* inputs, -6 mV to +6 mV over 30 us and back
vinm inm 0 1.6
vcm cm 0 1.6
vramp sig cm pwl(0 -6m 2u -6m 32u 6m 34u 6m 64u -6m)
rsrc sig inp 1k

* 3.3 V controls are ideal pulses until the level shifter exists
vcal cal_en 0 {vdd}
vcalb cal_en_b 0 0
vswap swap 0 0
vswapb swap_b 0 {vdd}
vstb strobe 0 pulse(0 {vdd} 0.2u 1n 1n 34n 250n)
vstbb strobe_b 0 pulse({vdd} 0 0.2u 1n 1n 34n 250n)

xdut inp inm swap swap_b cal_en cal_en_b strobe strobe_b vbn decision vdda vddd 0 comparator
xload decision 0 0 vddk vddk sampled sky130_fd_sc_hd__buf_2

.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}
.save v(decision)
.tran 1n 64u 0 5n

.control
run
linearize v(decision)
let half = maximum(v(decision)) / 2
let up = mean(v(decision)[2000,32000] gt half)
let down = mean(v(decision)[34000,64000] gt half)
let trip_up = -6 + 12 * (1 - up)
let trip_down = 6 - 12 * down
let offset_mv = (trip_up + trip_down) / 2
let hysteresis_mv = trip_up - trip_down
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
