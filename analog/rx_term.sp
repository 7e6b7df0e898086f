.subckt rx_term pad_p pad_n vcm cm_fast VDD VSS

* termination legs, four 200 ohm strips in parallel, heads included
* m does not parallel a poly resistor here, so every strip is its own instance
xlegp1 pad_p vcm VSS sky130_fd_pr__res_high_po_5p73 l=2.24
xlegp2 pad_p vcm VSS sky130_fd_pr__res_high_po_5p73 l=2.24
xlegp3 pad_p vcm VSS sky130_fd_pr__res_high_po_5p73 l=2.24
xlegp4 pad_p vcm VSS sky130_fd_pr__res_high_po_5p73 l=2.24
xlegn1 pad_n vcm VSS sky130_fd_pr__res_high_po_5p73 l=2.24
xlegn2 pad_n vcm VSS sky130_fd_pr__res_high_po_5p73 l=2.24
xlegn3 pad_n vcm VSS sky130_fd_pr__res_high_po_5p73 l=2.24
xlegn4 pad_n vcm VSS sky130_fd_pr__res_high_po_5p73 l=2.24

* common-mode divider, 18 kohm for 0.18 mW
xdivtop VDD vcm VSS sky130_fd_pr__res_high_po_0p35 l=4.09
xdivbottom vcm VSS VSS sky130_fd_pr__res_high_po_0p35 l=12.04

* decoupling
xdecap1 vcm VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap2 vcm VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* precharge control
xinvp cm_fastb cm_fast VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvn cm_fastb cm_fast VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge divider, about 50 ohm thevenin with the legs and source adding 50 ohm
* the switches take about a tenth of each arm, so the ratio stays near the main divider's
xpreswitchtop pretop cm_fastb VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=69.6 as=69.6 pd=246.96 ps=246.96
xpretop1 pretop vcm VSS sky130_fd_pr__res_high_po_5p73 l=7.46
xpretop2 pretop vcm VSS sky130_fd_pr__res_high_po_5p73 l=7.46
xpretop3 pretop vcm VSS sky130_fd_pr__res_high_po_5p73 l=7.46
xpretop4 pretop vcm VSS sky130_fd_pr__res_high_po_5p73 l=7.46
xpretop5 pretop vcm VSS sky130_fd_pr__res_high_po_5p73 l=7.46
xpretop6 pretop vcm VSS sky130_fd_pr__res_high_po_5p73 l=7.46
xpretop7 pretop vcm VSS sky130_fd_pr__res_high_po_5p73 l=7.46
xpretop8 pretop vcm VSS sky130_fd_pr__res_high_po_5p73 l=7.46
xprebottom1 vcm prebottom VSS sky130_fd_pr__res_high_po_5p73 l=10.93
xprebottom2 vcm prebottom VSS sky130_fd_pr__res_high_po_5p73 l=10.93
xprebottom3 vcm prebottom VSS sky130_fd_pr__res_high_po_5p73 l=10.93
xprebottom4 vcm prebottom VSS sky130_fd_pr__res_high_po_5p73 l=10.93
xpreswitchbottom prebottom cm_fast VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=41.16 ps=41.16

* wire load estimate
cwpadp pad_p VSS 10f
cwpadn pad_n VSS 10f
cwvcm vcm VSS 20f

.ends rx_term
