current_design channel_ctrl

set period 35.0
create_clock -name qck -period $period [get_ports qck]

# derate, 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# dco: counter steps on falling edges
set_input_delay [expr {0.5 * $period}] -clock qck [get_ports {dco[*]}]

# load, di, decision: rising edges
set_input_delay [expr {0.2 * $period}] -clock qck [get_ports {load di[*] decision}]

# rst_n: asynchronous
# We time its release as if it came 20% into the period. The first edge after reset moves
# only timer[0] and cal_en, so a release close to an edge delays the count or cal_en by one
# period and does no worse.
set_input_delay [expr {0.2 * $period}] -clock qck [get_ports rst_n]

# outputs
set_output_delay [expr {0.2 * $period}] -clock qck [all_outputs]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
