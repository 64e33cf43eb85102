* camstair channel: analog core and the whole channel with channel_ctrl

* Analog core. Logic-level controls come in at vddd level and pass through kit buffers,
* then the level shifters, so the benches see real edges and real source impedance.
.subckt channel_core vdda vddd vss ibias ibias_trim vrn vrp out fb
+ hold sel_a sel_b cal_en strobe swap force_n force_p trim4 trim3 trim2 trim1 trim0 half reset_n decision

* logic drivers
xbuf_hold   hold   vss vss vddd vddd hold_d   sky130_fd_sc_hd__buf_2
xbuf_sel_a  sel_a  vss vss vddd vddd sel_a_d  sky130_fd_sc_hd__buf_2
xbuf_sel_b  sel_b  vss vss vddd vddd sel_b_d  sky130_fd_sc_hd__buf_2
xbuf_cal_en cal_en vss vss vddd vddd cal_en_d sky130_fd_sc_hd__buf_2
xbuf_strobe strobe vss vss vddd vddd strobe_d sky130_fd_sc_hd__buf_2
xbuf_swap   swap   vss vss vddd vddd swap_d   sky130_fd_sc_hd__buf_2
* path controls change once a pass and drive one shifter each, so buf_1 as the trim bits
xbuf_force_n force_n vss vss vddd vddd force_n_d sky130_fd_sc_hd__buf_1
xbuf_force_p force_p vss vss vddd vddd force_p_d sky130_fd_sc_hd__buf_1
xbuf_trim4  trim4  vss vss vddd vddd trim4_d  sky130_fd_sc_hd__buf_1
xbuf_trim3  trim3  vss vss vddd vddd trim3_d  sky130_fd_sc_hd__buf_1
xbuf_trim2  trim2  vss vss vddd vddd trim2_d  sky130_fd_sc_hd__buf_1
xbuf_trim1  trim1  vss vss vddd vddd trim1_d  sky130_fd_sc_hd__buf_1
xbuf_trim0  trim0  vss vss vddd vddd trim0_d  sky130_fd_sc_hd__buf_1
xbuf_half   half   vss vss vddd vddd half_d   sky130_fd_sc_hd__buf_1
xbuf_reset  reset_n vss vss vddd vddd reset_d sky130_fd_sc_hd__buf_1

* level shifters
xls_hold   hold_d   hold_h   hold_hb   vddd vdda vss level_shifter
xls_sel_a  sel_a_d  sel_a_h  sel_a_hb  vddd vdda vss level_shifter
xls_sel_b  sel_b_d  sel_b_h  sel_b_hb  vddd vdda vss level_shifter
xls_cal_en cal_en_d cal_en_h cal_en_hb vddd vdda vss level_shifter
xls_strobe strobe_d strobe_h strobe_hb vddd vdda vss level_shifter
xls_swap   swap_d   swap_h   swap_hb   vddd vdda vss level_shifter
xls_force_n force_n_d force_n_h force_n_hb vddd vdda vss level_shifter
xls_force_p force_p_d force_p_h force_p_hb vddd vdda vss level_shifter
* The trim DAC's reference is precharged while reset_n is low. The shifter's outputs sit in
* their input-low state while vddd ramps, so the precharge runs through the supply ramp too.
xls_reset  reset_d  reset_h  reset_hb  vddd vdda vss level_shifter

* signal path
xsample vrn vrp hold_h hold_hb sel_a_h sel_a_hb sel_b_h sel_b_hb in_a in_b in_c vdda vss
+ sampling_network
xamp in_a in_b in_c fb out trim_p trim_n ibias vbn force_n_h force_n_hb force_p_h force_p_hb vdda vss
+ interpolating_amp
xtrim trim4_d trim3_d trim2_d trim1_d trim0_d half_d reset_hb trim_p trim_n ibias_trim vbn vdda vddd vss
+ trim_dac
xcmp out vrn swap_h swap_hb cal_en_h cal_en_hb strobe_h strobe_hb vbn decision vdda vddd vss
+ comparator

* wire estimates between blocks
cw_out out vss 10f
cw_vrn_cmp vrn vss 5f
.ends channel_core

* Whole channel. channel_ctrl runs as RTL through d_cosim; the deck supplies the model
* channel_ctrl_rtl, since the compiled RTL's path belongs to the run.
.subckt channel vdda vddd vss ibias ibias_trim vrn vrp out
+ qck rst_n load di7 di6 di5 di4 di3 di2 di1 di0 dco5 dco4 dco3 dco2 dco1 dco0 cal_done

* Pins into the logic. The die's inputs are digital nodes straight into the RTL, because
* analog edges on them only made ngspice take several times the steps and moved no analog
* node. The comparator's decision is analog and crosses at half of vddd.
xdecision decision vss vss vddd vddd decision_r sky130_fd_sc_hd__buf_1
ain [decision_r] [decision_l] logic_in
.model logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p

actrl [qck rst_n load di7 di6 di5 di4 di3 di2 di1 di0 dco5 dco4 dco3 dco2 dco1 dco0 decision_l]
+ [hold_l sel_a_l sel_b_l cal_en_l strobe_l swap_l force_n_l force_p_l trim4_l trim3_l trim2_l
+  trim1_l trim0_l half_l cal_done_l] null channel_ctrl_rtl

* Register outputs leave through kit buffers; the bridge only sets the edge into them. rst_n
* also gates the trim reference's precharge, so it leaves the same way into the core.
arst [rst_n] [rst_q] logic_out
aout [hold_l sel_a_l sel_b_l cal_en_l strobe_l swap_l force_n_l force_p_l trim4_l trim3_l trim2_l
+  trim1_l trim0_l half_l cal_done_l]
+ [hold_q sel_a_q sel_b_q cal_en_q strobe_q swap_q force_n_q force_p_q trim4_q trim3_q trim2_q
+  trim1_q trim0_q half_q cal_done_q] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* cal_done pin driver. Below the NMOS threshold the buffer's output is held by nothing, and its
* PMOS drains in the vddd well lift the pin to about 0.6 of the ramping vddd. The capacitor to
* vss holds the pin low until the NMOS turns on. 50 fF is far above the drains' capacitance to
* the well, so the lift stays near 10 mV, and costs the rising edge 0.3 ns.
xbuf_done cal_done_q vss vss vddd vddd cal_done sky130_fd_sc_hd__buf_2
xcap_done cal_done vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1

xcore vdda vddd vss ibias ibias_trim vrn vrp out out
+ hold_q sel_a_q sel_b_q cal_en_q strobe_q swap_q force_n_q force_p_q trim4_q trim3_q trim2_q
+ trim1_q trim0_q half_q rst_q decision channel_core
.ends channel
