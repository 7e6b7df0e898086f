source /opt/signoff/sdc.tcl

create_clock -name ck_dig -period 1.25 [get_ports ck_dig]

# wck rises with ck_dig rising edges 1, 9, 17. it is generated on the clock buffer after its flop, because the
# tree builder fails on a clock generated at a divider's own output.
create_generated_clock -name wck -source [get_ports ck_dig] -edges {3 11 19} \
    [get_pins deserialiser.word_buffer.buffer_cell/X]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# slicer outputs move 0.1 to 0.375 ns after their own clock, which leads the logic's clock by 0.75 to 1.05 ns
# (rows logic_clock_early and logic_clock_late). once the tree is built the budgets count from the arrival of
# ck_dig at the even data stream's first register, so they hold where the slicers are sampled.
set sampling [list -clock ck_dig]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    lappend sampling -reference_pin [get_pins {deserialiser.data_rise[8]$_DFF_P_/CLK}]
}
set_input_delay {*}$sampling -max 0.875 [get_ports {d_e e_e}]
set_input_delay {*}$sampling -min 0.30 [get_ports {d_e e_e}]
set_input_delay {*}$sampling -clock_fall -max 0.875 [get_ports {d_o e_o}]
set_input_delay {*}$sampling -clock_fall -min 0.30 [get_ports {d_o e_o}]

# register bus and analog controls on wck, counted from its mean arrival at the registers once the tree is built
set wck_outside [at_mean_arrival wck]
set bus [get_ports {address[*] write_data[*] write}]
set_input_delay {*}$wck_outside -max 2.0 $bus
set_input_delay {*}$wck_outside -min 0.0 $bus
set controls [get_ports {read_data[*] ctle_code[*] ctle_therm[*] tap_code[*] tap2_code[*] tap2_sign dlev_code[*]
    det_trim[*] det_tone det_lf thr_hi[*] thr_lo[*] cm_fast pd det_pd word[*] word_valid}]
set_output_delay {*}$wck_outside -max 2.0 $controls
set_output_delay {*}$wck_outside -min 0.0 $controls

# the comparators are asynchronous to the logic and enter through two-flop synchronisers
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {det_hi det_lo}]
set_false_path -hold -from [get_ports {det_hi det_lo}]

# reset is asynchronous. it falls while wck is held high, at least eight ck_dig cycles before the first wck
# edge, and the counter takes it through its feedback stage.
set_false_path -from [get_ports reset]

# the copies are written once a word, three and a half (even) and four (odd) ck_dig cycles before the word
# load, so the next write comes four and a half and four cycles after it
set copies [get_cells {deserialiser.data_hold* deserialiser.error_hold* deserialiser.data_odd_hold*
    deserialiser.error_odd_hold*}]
set_multicycle_path -setup -start 4 -from $copies
set_multicycle_path -hold -start 7 -from $copies
