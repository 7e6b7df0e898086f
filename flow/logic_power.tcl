read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design rx_logic

create_clock -name ck_dig -period 1.25 [get_ports ck_dig]
create_generated_clock -name wck -source [get_ports ck_dig] -edges {3 11 19} \
    [get_pins -of_objects [get_nets deserialiser/wck] -filter "direction == output"]
create_generated_clock -name odd_load -source [get_ports ck_dig] -edges {11 19 27} \
    [get_pins -of_objects [get_nets deserialiser/odd_load] -filter "direction == output"]

# ideal clocks with the edge rate of a clock tree. propagated without one, the wck flop alone would drive
# every word-clock pin with edges far outside the library's tables.
set_clock_transition 0.1 [all_clocks]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

# the generated clocks get their periods here, ahead of the activity file that is checked against them
report_clock_properties

read_vcd -scope logic_power_bench/receiver $::env(STA_VCD)
report_activity_annotation
report_power -digits 4
report_power -instances [get_cells {deserialiser calibration equaliser feedback pattern_check registers sequencer}] \
    -digits 4
