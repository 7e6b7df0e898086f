.subckt det_bpf inp inn tonep tonen tsel t0 t1 t2 t3 outp outn pd VDD VSS

* control inverters
xpdi pdb pd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndi pdb pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpti tselb tsel VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnti tselb tsel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* constant-gm reference
* unit device w=3 l=0.5 at the same density as every pair device, so gm tracks 1/rbias
xnref1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnref2 pmirror nbias nsource VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbias nsource VSS VSS sky130_fd_pr__res_high_po_1p41 l=13.75
xpref1 pmirror pmirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref2 nbias pmirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up, off in power-down
xpsu1 supull pd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsu2 start nbias supull VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsu1 start nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsu2 start pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsu3 pmirror start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
xnpd1 nbias pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppd1 pmirror pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band node load, with the input resistors it sets q
xrloadp outp top VSS sky130_fd_pr__res_high_po_1p41 l=28
xrloadn outn top VSS sky130_fd_pr__res_high_po_1p41 l=28
* a short shift keeps the band node high enough for the forward tail in tone mode at ff, 100 C and 1.71 V
xrshift top VDD VSS sky130_fd_pr__res_high_po_1p41 l=0.5

* data input, ac coupled through resistors into the band node, so the gain is a ratio of like resistors and
* stays linear at the full ctle swing
xcinp inp injp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcinn inn injn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrinap injp midp VSS sky130_fd_pr__res_high_po_0p69 l=8.5
xrinan injn midn VSS sky130_fd_pr__res_high_po_0p69 l=8.5
xrinbp midp outp VSS sky130_fd_pr__res_high_po_0p69 l=8.5
xrinbn midn outn VSS sky130_fd_pr__res_high_po_0p69 l=8.5

* tone select shorts the data input at the resistor midpoints
xpshort midp tselb midn VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tone divider, capacitive so the clock's own dc level never reaches the band node, about 1/13 of the swing
xctonep tonep tonegp sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xctonen tonen tonegn sky130_fd_pr__cap_mim_m3_1 w=1.26 l=1.26
xcshuntp tonegp VSS sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38
xcshuntn tonegn VSS sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38
xrtbiasp tonegp tonebias VSS sky130_fd_pr__res_high_po_0p35 l=106.9
xrtbiasn tonegn tonebias VSS sky130_fd_pr__res_high_po_0p35 l=106.9
* tone gates at about 0.8 of top, so the tone pair stays saturated with its own current through the band loads
xrtonetop top tonebias VSS sky130_fd_pr__res_high_po_0p35 l=40
xrtonebottom tonebias tonefoot VSS sky130_fd_pr__res_high_po_0p35 l=170
* divider current cut in power-down
xntonefoot tonefoot pdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tone pair, on when tsel is high
xntop outn tonegp stone VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnton outp tonegn stone VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnttone stone nbias swtone VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnswtone swtone tsel VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* forward transconductor, band node to quadrature node
xnfwp quadn outp sforward VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnfwn quadp outn sforward VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xntfw sforward nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* feedback transconductor, quadrature node back to band node
xnfbp outp quadp sfeedback VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnfbn outn quadn sfeedback VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xntfb sfeedback nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* quadrature load, diode and cross pair cancel so the node integrates
xpdiop quadp quadp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpdion quadn quadn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpcrsp quadp quadn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpcrsn quadn quadp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* fixed integrating capacitors
xcbandp outp VSS sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79
xcbandn outn VSS sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79
xcquadp quadp VSS sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79
xcquadn quadn VSS sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79

* trim, binary weighted, a higher code adds capacitance and lowers the centre
xct0bp outp tb0p sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xct0bn outn tb0n sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xct0qp quadp tq0p sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xct0qn quadn tq0n sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
xst0bp tb0p t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xst0bn tb0n t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xst0qp tq0p t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xst0qn tq0n t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xct1bp outp tb1p sky130_fd_pr__cap_mim_m3_1 w=2.63 l=2.63
xct1bn outn tb1n sky130_fd_pr__cap_mim_m3_1 w=2.63 l=2.63
xct1qp quadp tq1p sky130_fd_pr__cap_mim_m3_1 w=2.63 l=2.63
xct1qn quadn tq1n sky130_fd_pr__cap_mim_m3_1 w=2.63 l=2.63
xst1bp tb1p t1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xst1bn tb1n t1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xst1qp tq1p t1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xst1qn tq1n t1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

xct2bp outp tb2p sky130_fd_pr__cap_mim_m3_1 w=3.76 l=3.76
xct2bn outn tb2n sky130_fd_pr__cap_mim_m3_1 w=3.76 l=3.76
xct2qp quadp tq2p sky130_fd_pr__cap_mim_m3_1 w=3.76 l=3.76
xct2qn quadn tq2n sky130_fd_pr__cap_mim_m3_1 w=3.76 l=3.76
xst2bp tb2p t2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xst2bn tb2n t2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xst2qp tq2p t2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xst2qn tq2n t2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

xct3bp outp tb3p sky130_fd_pr__cap_mim_m3_1 w=5.37 l=5.37
xct3bn outn tb3n sky130_fd_pr__cap_mim_m3_1 w=5.37 l=5.37
xct3qp quadp tq3p sky130_fd_pr__cap_mim_m3_1 w=5.37 l=5.37
xct3qn quadn tq3n sky130_fd_pr__cap_mim_m3_1 w=5.37 l=5.37
xst3bp tb3p t3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xst3bn tb3n t3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xst3qp tq3p t3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xst3qn tq3n t3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire load estimate
cwoutp outp VSS 4f
cwoutn outn VSS 4f
cwquadp quadp VSS 3f
cwquadn quadn VSS 3f
cwtop top VSS 2f
cwinjp injp VSS 3f
cwinjn injn VSS 3f
cwmidp midp VSS 2f
cwmidn midn VSS 2f
cwtonefoot tonefoot VSS 1f
.ends det_bpf
