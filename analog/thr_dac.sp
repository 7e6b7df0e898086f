.subckt thr_dac b0 b1 b2 b3 b4 b5 b6 b7 vlo vhi out VDD VSS

* bit inverters
xpi0 bb0 b0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni0 bb0 b0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi1 bb1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni1 bb1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi2 bb2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni2 bb2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi3 bb3 b3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni3 bb3 b3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi4 bb4 b4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni4 bb4 b4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi5 bb5 b5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni5 bb5 b5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi6 bb6 b6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni6 bb6 b6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi7 bb7 b7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni7 bb7 b7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* r-2r ladder from 30 kohm units, 2r legs as two units in series
* the units put the threshold line's own pole near 3 ns, so a trial settles within two words, while the
* ladder's current through the reference buffers' output resistance still moves vtop - vidle by under 0.3 %.
* the half-width switches halve the charge that each bit kicks into vidle and vtop, whose buffers take some
* 20 ns to recover from it
* every horizontal unit carries an always-on gate of twice the leg switch width, so the ladder ratio
* stays exactly 2:1 with the switch resistance included
xrterm1 ladder0 term0 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xrterm2 term0 term1 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xntterm term1 VDD vlo VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xptterm term1 VSS vlo VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

xrleg0a ladder0 leg0a VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xrleg0b leg0a leg0 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xnhi0 leg0 b0 vhi VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphi0 leg0 bb0 vhi VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnlo0 leg0 bb0 vlo VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplo0 leg0 b0 vlo VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrser0 ladder0 ser0 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xnser0 ser0 VDD ladder1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpser0 ser0 VSS ladder1 VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

xrleg1a ladder1 leg1a VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xrleg1b leg1a leg1 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xnhi1 leg1 b1 vhi VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphi1 leg1 bb1 vhi VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnlo1 leg1 bb1 vlo VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplo1 leg1 b1 vlo VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrser1 ladder1 ser1 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xnser1 ser1 VDD ladder2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpser1 ser1 VSS ladder2 VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

xrleg2a ladder2 leg2a VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xrleg2b leg2a leg2 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xnhi2 leg2 b2 vhi VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphi2 leg2 bb2 vhi VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnlo2 leg2 bb2 vlo VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplo2 leg2 b2 vlo VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrser2 ladder2 ser2 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xnser2 ser2 VDD ladder3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpser2 ser2 VSS ladder3 VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

xrleg3a ladder3 leg3a VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xrleg3b leg3a leg3 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xnhi3 leg3 b3 vhi VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphi3 leg3 bb3 vhi VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnlo3 leg3 bb3 vlo VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplo3 leg3 b3 vlo VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrser3 ladder3 ser3 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xnser3 ser3 VDD ladder4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpser3 ser3 VSS ladder4 VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

xrleg4a ladder4 leg4a VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xrleg4b leg4a leg4 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xnhi4 leg4 b4 vhi VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphi4 leg4 bb4 vhi VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnlo4 leg4 bb4 vlo VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplo4 leg4 b4 vlo VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrser4 ladder4 ser4 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xnser4 ser4 VDD ladder5 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpser4 ser4 VSS ladder5 VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

xrleg5a ladder5 leg5a VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xrleg5b leg5a leg5 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xnhi5 leg5 b5 vhi VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphi5 leg5 bb5 vhi VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnlo5 leg5 bb5 vlo VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplo5 leg5 b5 vlo VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrser5 ladder5 ser5 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xnser5 ser5 VDD ladder6 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpser5 ser5 VSS ladder6 VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

xrleg6a ladder6 leg6a VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xrleg6b leg6a leg6 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xnhi6 leg6 b6 vhi VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphi6 leg6 bb6 vhi VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnlo6 leg6 bb6 vlo VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplo6 leg6 b6 vlo VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrser6 ladder6 ser6 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xnser6 ser6 VDD out VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpser6 ser6 VSS out VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

xrleg7a out leg7a VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xrleg7b leg7a leg7 VSS sky130_fd_pr__res_high_po_0p35 l=32.1
xnhi7 leg7 b7 vhi VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphi7 leg7 bb7 vhi VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnlo7 leg7 bb7 vlo VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplo7 leg7 b7 vlo VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wire load estimate
cwout out VSS 3f
.ends thr_dac
