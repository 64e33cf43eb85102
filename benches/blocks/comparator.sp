comparator decisions at 0.2 mV overdrive, kickback and off current
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option reltol=1e-5 vntol=1e-7 abstol=1e-13

* supplies, the DUT apart from the bench
vsa vdda 0 {vdd}
vsd vddd 0 {vddd}
vbench vbias 0 {vdd}
vkit vddk 0 {vddd}
vshift vddls 0 {vdd}

* bias, PTAT 0.5 uA into a copy of the amplifier's diode
bib vbias vbn i=0.5u*(temper+273.15)/300.15
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* inputs, inp through the amplifier's output resistance onto the column load
vinm inm 0 1.6
vcm cm 0 1.6
vod sig cm pwl(0 0 2.2000u 0 2.2010u 0.01 3.7000u 0.01 3.7010u -0.0002 5.2000u -0.0002 5.2010u 0.0002 6.7000u 0.0002 6.7010u -0.0002 8.2000u -0.0002 8.2010u -0.01 9.7000u -0.01 9.7010u 0.0002 11.2000u 0.0002 11.2010u -0.0002 12.7000u -0.0002 12.7010u 0.0002)
rout sig inp 50k
cload inp 0 5p

* controls at logic level, through kit buffers and the level shifters, on supplies of their own
vcal cal_src 0 pulse(0 {vddd} 2u 1n 1n 1 2)
vswap swap_src 0 pulse(0 {vddd} 8.2000u 1n 1n 1 2)
vstb strobe_src 0 pulse(0 {vddd} 3.5000u 1n 1n 34n 1.5000u)
xbcal cal_src 0 0 vddk vddk cal_l sky130_fd_sc_hd__buf_2
xbswap swap_src 0 0 vddk vddk swap_l sky130_fd_sc_hd__buf_2
xbstb strobe_src 0 0 vddk vddk strobe_l sky130_fd_sc_hd__buf_2
xlcal cal_l cal_en cal_en_b vddk vddls 0 level_shifter
xlswap swap_l swap swap_b vddk vddls 0 level_shifter
xlstb strobe_l strobe strobe_b vddk vddls 0 level_shifter

xdut inp inm swap swap_b cal_en cal_en_b strobe strobe_b vbn decision vdda vddd 0 comparator

* logic input as the load
xload decision 0 0 vddk vddk sampled sky130_fd_sc_hd__buf_2
cwire decision 0 10f

* start the hold latch in a known state, the operating point would leave it balanced
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

.save v(inp) v(decision) v(vddd) i(vsa) i(vsd)
.tran 0.1n 14.2000u 0 2n

.control
run
linearize v(inp) v(decision) v(vddd) i(vsa) i(vsd)
let half = v(vddd)[0] / 2
let dec = v(decision)
let kick_in = v(inp)

* off state
let off_na = -1e9 * mean(i(vsa)[10000,19000] + i(vsd)[10000,19000])
let ok = maximum(dec[10000,19000]) lt half
let worst_delay = 0
let worst_kick = 0

* strobe 0, expect 1
let ok = ok * (dec[35355] gt half) * (dec[49000] gt half)
let delay = mean(dec[35005,35405] lt half) * 4.01e-08
if delay > worst_delay
  let worst_delay = delay
end
let base = kick_in[34980]
let kick = maximum(abs(kick_in[35000,35600] - base))
if kick > worst_kick
  let worst_kick = kick
end

* strobe 1, expect 0
let ok = ok * (dec[50355] lt half) * (dec[64000] lt half)
let delay = mean(dec[50005,50405] gt half) * 4.01e-08
if delay > worst_delay
  let worst_delay = delay
end
let base = kick_in[49980]
let kick = maximum(abs(kick_in[50000,50600] - base))
if kick > worst_kick
  let worst_kick = kick
end

* strobe 2, expect 1
let ok = ok * (dec[65355] gt half) * (dec[79000] gt half)
let delay = mean(dec[65005,65405] lt half) * 4.01e-08
if delay > worst_delay
  let worst_delay = delay
end
let base = kick_in[64980]
let kick = maximum(abs(kick_in[65000,65600] - base))
if kick > worst_kick
  let worst_kick = kick
end

* strobe 3, expect 0
let ok = ok * (dec[80355] lt half) * (dec[94000] lt half)
let delay = mean(dec[80005,80405] gt half) * 4.01e-08
if delay > worst_delay
  let worst_delay = delay
end
let base = kick_in[79980]
let kick = maximum(abs(kick_in[80000,80600] - base))
if kick > worst_kick
  let worst_kick = kick
end

* strobe 4, expect 1
let ok = ok * (dec[95355] gt half) * (dec[109000] gt half)
let delay = mean(dec[95005,95405] lt half) * 4.01e-08
if delay > worst_delay
  let worst_delay = delay
end
let base = kick_in[94980]
let kick = maximum(abs(kick_in[95000,95600] - base))
if kick > worst_kick
  let worst_kick = kick
end

* strobe 5, expect 0
let ok = ok * (dec[110355] lt half) * (dec[124000] lt half)
let delay = mean(dec[110005,110405] gt half) * 4.01e-08
if delay > worst_delay
  let worst_delay = delay
end
let base = kick_in[109980]
let kick = maximum(abs(kick_in[110000,110600] - base))
if kick > worst_kick
  let worst_kick = kick
end

* strobe 6, expect 1
let ok = ok * (dec[125355] gt half) * (dec[139000] gt half)
let delay = mean(dec[125005,125405] lt half) * 4.01e-08
if delay > worst_delay
  let worst_delay = delay
end
let base = kick_in[124980]
let kick = maximum(abs(kick_in[125000,125600] - base))
if kick > worst_kick
  let worst_kick = kick
end

* strobe 7, expect 0
let ok = ok * (dec[140355] lt half) * (dec[141500] lt half)
let delay = mean(dec[140005,140405] gt half) * 4.01e-08
if delay > worst_delay
  let worst_delay = delay
end
let base = kick_in[139980]
let kick = maximum(abs(kick_in[140000,140600] - base))
if kick > worst_kick
  let worst_kick = kick
end

let decision_ok = ok
let delay_ns = worst_delay * 1e9
let kickback_mv = worst_kick * 1e3
let high_v = dec[45000]
echo "decision_ok = $&decision_ok"
echo "delay_ns = $&delay_ns"
echo "kickback_mv = $&kickback_mv"
echo "high_v = $&high_v"
echo "off_na = $&off_na"
.endc
.end
