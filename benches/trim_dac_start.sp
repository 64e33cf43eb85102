trim_dac reference from power-up: precharge while rst_n is low, then the search's strobe instants
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* vdda in 100 ns and vddd 0.5 us later, the fastest start; rst_n rises 1 us after both are up
vdd_analog vdda 0 pwl(0 0 100n {vdd})
vdd_logic vddd 0 pwl(0 0 0.5u 0 0.6u {vddd})

* references rising with vdda, and the die's wiring on ibias_trim, the most the datasheet allows
bibias vdda ibias i=1u*(temper+273.15)/300.15*min(v(vdda)/3, 1)
bibias_trim vdda ibias_trim i=30n*min(v(vdda)/3, 1)
cwire ibias_trim 0 50f

* vbn from the amplifier's bias diodes, as in interpolating_amp
xbias0 ibias ibias vbn 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge at vdda level until rst_n rises at 1.6 us, as the level shifter gives it
bprecharge precharge 0 v = time < 1.6u ? v(vdda) : 0

* every cell to outp; the outputs held where the amplifier's folding nodes sit, 0.3 V under
* vdda, as the amplifier's cascodes hold them
xb4 vddd 0 0 vddd vddd trim4 sky130_fd_sc_hd__buf_2
xb3 vddd 0 0 vddd vddd trim3 sky130_fd_sc_hd__buf_2
xb2 vddd 0 0 vddd vddd trim2 sky130_fd_sc_hd__buf_2
xb1 vddd 0 0 vddd vddd trim1 sky130_fd_sc_hd__buf_2
xb0 vddd 0 0 vddd vddd trim0 sky130_fd_sc_hd__buf_2
voutp outp 0 {vdd - 0.3}
voutn outn 0 {vdd - 0.3}

xdut trim4 trim3 trim2 trim1 trim0 0 precharge outp outn ibias_trim vbn vdda vddd 0 trim_dac

* Gear integration, because the currents are read through voltage sources after fast edges.
.option method=gear

.control
save i(voutp) v(xdut.unit_gate) v(ibias_trim)
tran 10n 20u uic
let cells = -i(voutp)
meas tran final find cells at=19.5u
let share = cells / final
* the first strobe comes 4.8 us after the release and tests mid-scale; the second 6.2 us after
meas tran first_strobe find share at=6.4u
meas tran second_strobe find share at=7.8u
meas tran third_strobe find share at=9.2u
let second_pct = 100 * abs(second_strobe - 1)
let third_pct = 100 * abs(third_strobe - 1)
let current_error_pct = max(second_pct, third_pct)
let full_scale_na = final * 1e9
meas tran pin_v find v(ibias_trim) at=19.5u
echo "full_scale_na = $&full_scale_na"
echo "first_strobe_share = $&first_strobe"
echo "current_error_pct = $&current_error_pct"
.endc
.end
