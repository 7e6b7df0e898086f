.subckt ctle_stage inp inn outp outn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbn VDD VSS

* loads, about 0.43 V drop at typical
* short loads keep the output pole above 2.5 GHz with both summers and the detector on it
xrloadp VDD outp VSS sky130_fd_pr__res_high_po_2p85 l=3.668
xrloadn VDD outn VSS sky130_fd_pr__res_high_po_2p85 l=3.668

* input pair, lvt for headroom at 0.72 VDD input common mode
* w=30 trades gm against the output pole
xpairp outn inp sourcep VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=31.74 ps=31.74
xpairn outp inn sourcen VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=31.74 ps=31.74

* tails, 16 units a side from the constant-gm line
* tail current times the degeneration stays above 0.4 V at ss_cold, so stage 1 is linear for 700 mVppd
xtailp sourcep vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailn sourcen vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration resistor, 0 dB dc gain against the loads
xrdegen sourcep sourcen VSS sky130_fd_pr__res_high_po_2p85 l=5.55

* degeneration capacitor, fixed part and fifteen elements a side, element k switched to VSS by tk
* element sizes give nearly equal boost steps, growing where the boost saturates
* switch width follows its capacitor, so every element has the same rc
xcapfixp sourcep VSS sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70 m=1
xcapfixn sourcen VSS sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70 m=1
xcapp1 sourcep platep1 sky130_fd_pr__cap_mim_m3_1 w=5.53 l=5.53 m=1
xcapn1 sourcen platen1 sky130_fd_pr__cap_mim_m3_1 w=5.53 l=5.53 m=1
xswp1 platep1 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.22 l=0.15 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xswn1 platen1 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.22 l=0.15 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xcapp2 sourcep platep2 sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46 m=1
xcapn2 sourcen platen2 sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46 m=1
xswp2 platep2 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.16 l=0.15 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
xswn2 platen2 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.16 l=0.15 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
xcapp3 sourcep platep3 sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51 m=1
xcapn3 sourcen platen3 sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51 m=1
xswp3 platep3 t3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xswn3 platen3 t3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xcapp4 sourcep platep4 sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 m=1
xcapn4 sourcen platen4 sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 m=1
xswp4 platep4 t4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.32 l=0.15 ad=0.6728 as=0.6728 pd=5.22 ps=5.22
xswn4 platen4 t4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.32 l=0.15 ad=0.6728 as=0.6728 pd=5.22 ps=5.22
xcapp5 sourcep platep5 sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85 m=1
xcapn5 sourcen platen5 sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85 m=1
xswp5 platep5 t5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.48 l=0.15 ad=0.7192 as=0.7192 pd=5.54 ps=5.54
xswn5 platen5 t5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.48 l=0.15 ad=0.7192 as=0.7192 pd=5.54 ps=5.54
xcapp6 sourcep platep6 sky130_fd_pr__cap_mim_m3_1 w=6.08 l=6.08 m=1
xcapn6 sourcen platen6 sky130_fd_pr__cap_mim_m3_1 w=6.08 l=6.08 m=1
xswp6 platep6 t6 VSS VSS sky130_fd_pr__nfet_01v8 w=2.68 l=0.15 ad=0.7772 as=0.7772 pd=5.94 ps=5.94
xswn6 platen6 t6 VSS VSS sky130_fd_pr__nfet_01v8 w=2.68 l=0.15 ad=0.7772 as=0.7772 pd=5.94 ps=5.94
xcapp7 sourcep platep7 sky130_fd_pr__cap_mim_m3_1 w=6.39 l=6.39 m=1
xcapn7 sourcen platen7 sky130_fd_pr__cap_mim_m3_1 w=6.39 l=6.39 m=1
xswp7 platep7 t7 VSS VSS sky130_fd_pr__nfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xswn7 platen7 t7 VSS VSS sky130_fd_pr__nfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xcapp8 sourcep platep8 sky130_fd_pr__cap_mim_m3_1 w=6.74 l=6.74 m=1
xcapn8 sourcen platen8 sky130_fd_pr__cap_mim_m3_1 w=6.74 l=6.74 m=1
xswp8 platep8 t8 VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xswn8 platen8 t8 VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xcapp9 sourcep platep9 sky130_fd_pr__cap_mim_m3_1 w=7.16 l=7.16 m=1
xcapn9 sourcen platen9 sky130_fd_pr__cap_mim_m3_1 w=7.16 l=7.16 m=1
xswp9 platep9 t9 VSS VSS sky130_fd_pr__nfet_01v8 w=3.72 l=0.15 ad=1.079 as=1.079 pd=8.02 ps=8.02
xswn9 platen9 t9 VSS VSS sky130_fd_pr__nfet_01v8 w=3.72 l=0.15 ad=1.079 as=1.079 pd=8.02 ps=8.02
xcapp10 sourcep platep10 sky130_fd_pr__cap_mim_m3_1 w=7.68 l=7.68 m=1
xcapn10 sourcen platen10 sky130_fd_pr__cap_mim_m3_1 w=7.68 l=7.68 m=1
xswp10 platep10 t10 VSS VSS sky130_fd_pr__nfet_01v8 w=4.28 l=0.15 ad=1.241 as=1.241 pd=9.14 ps=9.14
xswn10 platen10 t10 VSS VSS sky130_fd_pr__nfet_01v8 w=4.28 l=0.15 ad=1.241 as=1.241 pd=9.14 ps=9.14
xcapp11 sourcep platep11 sky130_fd_pr__cap_mim_m3_1 w=8.28 l=8.28 m=1
xcapn11 sourcen platen11 sky130_fd_pr__cap_mim_m3_1 w=8.28 l=8.28 m=1
xswp11 platep11 t11 VSS VSS sky130_fd_pr__nfet_01v8 w=4.98 l=0.15 ad=1.444 as=1.444 pd=10.54 ps=10.54
xswn11 platen11 t11 VSS VSS sky130_fd_pr__nfet_01v8 w=4.98 l=0.15 ad=1.444 as=1.444 pd=10.54 ps=10.54
xcapp12 sourcep platep12 sky130_fd_pr__cap_mim_m3_1 w=9.00 l=9.00 m=1
xcapn12 sourcen platen12 sky130_fd_pr__cap_mim_m3_1 w=9.00 l=9.00 m=1
xswp12 platep12 t12 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xswn12 platen12 t12 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xcapp13 sourcep platep13 sky130_fd_pr__cap_mim_m3_1 w=9.92 l=9.92 m=1
xcapn13 sourcen platen13 sky130_fd_pr__cap_mim_m3_1 w=9.92 l=9.92 m=1
xswp13 platep13 t13 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
xswn13 platen13 t13 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
xcapp14 sourcep platep14 sky130_fd_pr__cap_mim_m3_1 w=11.09 l=11.09 m=1
xcapn14 sourcen platen14 sky130_fd_pr__cap_mim_m3_1 w=11.09 l=11.09 m=1
xswp14 platep14 t14 VSS VSS sky130_fd_pr__nfet_01v8 w=8.92 l=0.15 ad=2.587 as=2.587 pd=18.42 ps=18.42
xswn14 platen14 t14 VSS VSS sky130_fd_pr__nfet_01v8 w=8.92 l=0.15 ad=2.587 as=2.587 pd=18.42 ps=18.42
xcapp15 sourcep platep15 sky130_fd_pr__cap_mim_m3_1 w=12.65 l=12.65 m=1
xcapn15 sourcen platen15 sky130_fd_pr__cap_mim_m3_1 w=12.65 l=12.65 m=1
xswp15 platep15 t15 VSS VSS sky130_fd_pr__nfet_01v8 w=11.62 l=0.15 ad=3.37 as=3.37 pd=23.82 ps=23.82
xswn15 platen15 t15 VSS VSS sky130_fd_pr__nfet_01v8 w=11.62 l=0.15 ad=3.37 as=3.37 pd=23.82 ps=23.82

* wire load estimate
cwoutp outp VSS 5f
cwoutn outn VSS 5f
cwsourcep sourcep VSS 4f
cwsourcen sourcen VSS 4f

.ends ctle_stage
