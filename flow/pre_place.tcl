# the slicer outputs go straight to their sampling flops. a port buffer takes 0.23 ns at the slow corner,
# where the budget leaves about 0.06 ns beside the flops' setup time.
foreach port {d_e d_o e_e e_o} {
    set_dont_touch [get_nets $port]
}
