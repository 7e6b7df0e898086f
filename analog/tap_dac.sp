.subckt tap_dac itap b0 b1 b2 b3 b4 vbn VDD VSS

* bit switches
xswitch0 itap b0 source0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch1 itap b1 source1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch2 itap b2 source2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch3 itap b3 source3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xswitch4 itap b4 source4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* binary sinks from one scaled unit
* The unit tail device scaled to w=0.52 sinks about 5.6 uA, about 3 mV a step into the summer loads.
xsink0 source0 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.5 m=1 ad=0.15 as=0.15 pd=1.62 ps=1.62
xsink1 source1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.5 m=2 ad=0.15 as=0.15 pd=1.62 ps=1.62
xsink2 source2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.5 m=4 ad=0.15 as=0.15 pd=1.62 ps=1.62
xsink3 source3 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.5 m=8 ad=0.15 as=0.15 pd=1.62 ps=1.62
xsink4 source4 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.5 m=16 ad=0.15 as=0.15 pd=1.62 ps=1.62

.ends tap_dac
