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

# the clock drivers get the same edge. OpenSTA caps a pin's activity at one transition per slew, which cut the
# unbuffered word clock to three quarters of its rate.
set clock_gates [get_cells -hierarchical -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*"]
set_assigned_transition 0.1 [get_pins -of_objects [get_nets {deserialiser/wck deserialiser/odd_load}] \
    -filter "direction == output"]
set_assigned_transition 0.1 [get_pins -of_objects $clock_gates -filter "direction == output"]

# the generated clocks get their periods here, ahead of the activity file that is checked against them
report_clock_properties

read_vcd -scope logic_power_bench/receiver $::env(STA_VCD)
report_activity_annotation

# word clock pins at their full rate, checked by the script
set densities {}
foreach pin [get_pins -of_objects [get_nets deserialiser/wck] -filter "direction == input"] {
    lappend densities [lindex [get_property $pin activity] 0]
}
puts "word clock activity [llength $densities] [tcl::mathfunc::min {*}$densities] [tcl::mathfunc::max {*}$densities]"
report_power -digits 4
report_power -instances [get_cells {deserialiser calibration equaliser feedback pattern_check registers sequencer}] \
    -digits 4
