# the sampling flops of the slicers take ck_dig from the root buffer of its tree rather than from the leaves.
# their budgets count from their own clock pin, and the timer derates the latency to that pin late for the
# arrival and early for the capture without crediting the shared path, which cost them 0.066 ns of the tree's
# 0.66 ns at the slow corner. taken at the pin itself, they were too early for the odd copies to keep their
# hold. the odd streams' flops keep the clock inverter that the flow gave each of them.
set block [ord::get_db_block]
set pin_loads [[$block findNet ck_dig] getITerms]
if {[llength $pin_loads] != 1 || ![string match *clkbuf* [[[[lindex $pin_loads 0] getInst] getMaster] getName]]} {
    error "ck_dig does not enter its tree through a single root buffer"
}
set root_net [[[[lindex $pin_loads 0] getInst] findITerm X] getNet]
foreach name {{data_rise[8]$_DFF_P_} {error_rise[8]$_DFF_P_} {data_fall[7]$_DFF_N_} {error_fall[7]$_DFF_N_}} {
    set cells [get_cells "deserialiser.$name"]
    if {[llength $cells] != 1} {
        error "no sampling flop deserialiser.$name"
    }
    set clock [[sta::sta_to_db_inst $cells] findITerm CLK]
    if {[string match {*_N_} $name]} {
        set inverter [[[$clock getNet] getFirstOutput] getInst]
        if {![string match *inv* [[$inverter getMaster] getName]] || [llength [[$clock getNet] getITerms]] != 2} {
            error "deserialiser.$name has no clock inverter of its own"
        }
        set clock [$inverter findITerm A]
    }
    $clock disconnect
    $clock connect $root_net
}
estimate_parasitics -placement

# stands in for the stock repair after the tree, so that the port budgets follow the built tree
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
repair_timing_helper -setup

# the hold repair may not break setup. allowed to, it put a 1.1 ns delay cell between the first two stages
# of a stream for a 0.05 ns hold shortfall at the fast corner.
repair_timing_helper -hold
detailed_placement
