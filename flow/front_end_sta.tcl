read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design rx_deser

create_clock -name ck_dig -period 1.25 [get_ports ck_dig]

# wck rises with ck_dig rising edges 1, 9, 17
create_generated_clock -name wck -source [get_ports ck_dig] -edges {3 11 19} \
    [get_pins -of_objects [get_nets wck] -filter "direction == output"]
create_generated_clock -name odd_load -source [get_ports ck_dig] -edges {11 19 27} \
    [get_pins -of_objects [get_nets odd_load] -filter "direction == output"]
set_propagated_clock [all_clocks]

# the even hold register is last written four ck_dig cycles before the word load and next one cycle after it
set hold_cells [get_cells -of_objects [get_pins -of_objects [get_nets {data_hold* error_hold*}] -filter "direction == output"]]
set_multicycle_path -setup -start 4 -from $hold_cells
set_multicycle_path -hold -start 4 -from $hold_cells
set_false_path -from [get_ports reset]

# slicer outputs move 0.1 to 0.375 ns after their own clock, which leads ck_dig by 0.75 to 1.05 ns
# (rows logic_clock_early and logic_clock_late)
set_input_delay -max 0.875 -clock ck_dig [get_ports {d_e e_e}]
set_input_delay -min 0.30 -clock ck_dig [get_ports {d_e e_e}]
set_input_delay -max 0.875 -clock ck_dig -clock_fall [get_ports {d_o e_o}]
set_input_delay -min 0.30 -clock ck_dig -clock_fall [get_ports {d_o e_o}]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_clock_min_period
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
