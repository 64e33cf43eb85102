trim_dac reference loop: phase margin from the pin, settled supplies
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd_analog vdda 0 {vdd}
vdd_logic vddd 0 {vddd}
bibias vdda ibias i=1u*(temper+273.15)/300.15
cwire ibias_trim 0 50f
xbias0 ibias ibias vbn 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The pin is the loop's integrating node. With an ac current into it, gm of the reference
* units times v(unit_gate)/i is T/(1 + T), and gm is i/v(unit_gate) at the lowest frequency.
iref vdda ibias_trim dc 30n ac 1
* code 16, the outputs held where the amplifier's folding nodes sit
xb4 vddd 0 0 vddd vddd trim4 sky130_fd_sc_hd__buf_2
voutp outp 0 {vdd - 0.3}
voutn outn 0 {vdd - 0.3}
xdut trim4 0 0 0 0 0 0 outp outn ibias_trim vbn vdda vddd 0 trim_dac

.control
ac dec 50 1 1e9
* the sweep's first point stands for DC; the 1e-9 keeps 1 - closed from being exactly 0 there
let closed = v(xdut.unit_gate) / (v(xdut.unit_gate)[0] * (1 + 1e-9))
let loop = closed / (1 - closed)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_deg at=crossover
let phase_margin_deg = 180 + phase_at
let crossover_khz = crossover / 1e3
echo "crossover_khz = $&crossover_khz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
