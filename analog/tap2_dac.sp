.subckt tap2_dac itap2 b0 b1 b2 b3 b4 vbn VDD VSS

* bit switches
xswitch0 itap2 b0 source0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch1 itap2 b1 source1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch2 itap2 b2 source2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch3 itap2 b3 source3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch4 itap2 b4 source4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* binary sinks from one unit
* The narrowest device is still too strong at l=0.5, so the unit is lengthened to 0.9 for about 3.8 uA,
* 2 mV a step into the summer loads.
xsink0 source0 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink1 source1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink2 source2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink3 source3 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink4 source4 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.9 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends tap2_dac
