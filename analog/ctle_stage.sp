.subckt ctle_stage inp inn outp outn c0 c1 c2 c3 vbn VDD VSS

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

* segment and fine lines
* seg1 is c3 or c2, seg3 is c3 and c2, fine1 is c1 or c0, fine3 is c1 and c0
xpseg1a seg1mid c3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpseg1b seg1b c2 seg1mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnseg1a seg1b c3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnseg1b seg1b c2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpseg1 seg1 seg1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnseg1 seg1 seg1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpseg3a seg3b c3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpseg3b seg3b c2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnseg3a seg3b c3 seg3mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnseg3b seg3mid c2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpseg3 seg3 seg3b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnseg3 seg3 seg3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfine1a fine1mid c1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpfine1b fine1b c0 fine1mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnfine1a fine1b c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfine1b fine1b c0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfine1 fine1 fine1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnfine1 fine1 fine1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfine3a fine3b c1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpfine3b fine3b c0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnfine3a fine3b c1 fine3mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnfine3b fine3mid c0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpfine3 fine3 fine3b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnfine3 fine3 fine3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* thermometer lines, on1 to on15, element k on from code k up
xpon1a on1mid seg1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpon1b on1b fine1 on1mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnon1a on1b seg1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnon1b on1b fine1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon1 on1 on1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon1 on1 on1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon2a on2mid seg1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpon2b on2b c1 on2mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnon2a on2b seg1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnon2b on2b c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon2 on2 on2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon2 on2 on2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon3a on3mid seg1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpon3b on3b fine3 on3mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnon3a on3b seg1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnon3b on3b fine3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon3 on3 on3b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon3 on3 on3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon5a on5mid c3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpon5b on5b seg1 on5mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpon5c on5b fine1 on5mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnon5a on5b c3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnon5b on5b seg1 on5low VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon5c on5low fine1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpon5 on5 on5b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon5 on5 on5b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon6a on6mid c3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpon6b on6b seg1 on6mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpon6c on6b c1 on6mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnon6a on6b c3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnon6b on6b seg1 on6low VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon6c on6low c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpon6 on6 on6b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon6 on6 on6b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon7a on7mid c3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpon7b on7b seg1 on7mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpon7c on7b fine3 on7mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnon7a on7b c3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnon7b on7b seg1 on7low VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon7c on7low fine3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpon7 on7 on7b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon7 on7 on7b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon9a on9mid seg3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpon9b on9b c3 on9mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpon9c on9b fine1 on9mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnon9a on9b seg3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnon9b on9b c3 on9low VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon9c on9low fine1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpon9 on9 on9b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon9 on9 on9b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon10a on10mid seg3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpon10b on10b c3 on10mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpon10c on10b c1 on10mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnon10a on10b seg3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnon10b on10b c3 on10low VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon10c on10low c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpon10 on10 on10b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon10 on10 on10b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon11a on11mid seg3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpon11b on11b c3 on11mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpon11c on11b fine3 on11mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnon11a on11b seg3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnon11b on11b c3 on11low VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon11c on11low fine3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpon11 on11 on11b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon11 on11 on11b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon13a on13b seg3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpon13b on13b fine1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon13a on13b seg3 on13mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon13b on13mid fine1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpon13 on13 on13b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon13 on13 on13b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon14a on14b seg3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpon14b on14b c1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon14a on14b seg3 on14mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon14b on14mid c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpon14 on14 on14b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon14 on14 on14b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon15a on15b seg3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpon15b on15b fine3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon15a on15b seg3 on15mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon15b on15mid fine3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpon15 on15 on15b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnon15 on15 on15b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* degeneration capacitor, fixed part and fifteen elements a side switched to VSS
* element sizes give nearly equal boost steps, growing where the boost saturates
* switch width follows its capacitor, so every element has the same rc
xcapfixp sourcep VSS sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70 m=1
xcapfixn sourcen VSS sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70 m=1
xcapp1 sourcep platep1 sky130_fd_pr__cap_mim_m3_1 w=5.53 l=5.53 m=1
xcapn1 sourcen platen1 sky130_fd_pr__cap_mim_m3_1 w=5.53 l=5.53 m=1
xswp1 platep1 on1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.22 l=0.15 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xswn1 platen1 on1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.22 l=0.15 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
xcapp2 sourcep platep2 sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46 m=1
xcapn2 sourcen platen2 sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46 m=1
xswp2 platep2 on2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.16 l=0.15 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
xswn2 platen2 on2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.16 l=0.15 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
xcapp3 sourcep platep3 sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51 m=1
xcapn3 sourcen platen3 sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51 m=1
xswp3 platep3 on3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xswn3 platen3 on3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xcapp4 sourcep platep4 sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 m=1
xcapn4 sourcen platen4 sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65 m=1
xswp4 platep4 seg1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.32 l=0.15 ad=0.6728 as=0.6728 pd=5.22 ps=5.22
xswn4 platen4 seg1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.32 l=0.15 ad=0.6728 as=0.6728 pd=5.22 ps=5.22
xcapp5 sourcep platep5 sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85 m=1
xcapn5 sourcen platen5 sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85 m=1
xswp5 platep5 on5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.48 l=0.15 ad=0.7192 as=0.7192 pd=5.54 ps=5.54
xswn5 platen5 on5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.48 l=0.15 ad=0.7192 as=0.7192 pd=5.54 ps=5.54
xcapp6 sourcep platep6 sky130_fd_pr__cap_mim_m3_1 w=6.08 l=6.08 m=1
xcapn6 sourcen platen6 sky130_fd_pr__cap_mim_m3_1 w=6.08 l=6.08 m=1
xswp6 platep6 on6 VSS VSS sky130_fd_pr__nfet_01v8 w=2.68 l=0.15 ad=0.7772 as=0.7772 pd=5.94 ps=5.94
xswn6 platen6 on6 VSS VSS sky130_fd_pr__nfet_01v8 w=2.68 l=0.15 ad=0.7772 as=0.7772 pd=5.94 ps=5.94
xcapp7 sourcep platep7 sky130_fd_pr__cap_mim_m3_1 w=6.39 l=6.39 m=1
xcapn7 sourcen platen7 sky130_fd_pr__cap_mim_m3_1 w=6.39 l=6.39 m=1
xswp7 platep7 on7 VSS VSS sky130_fd_pr__nfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xswn7 platen7 on7 VSS VSS sky130_fd_pr__nfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
xcapp8 sourcep platep8 sky130_fd_pr__cap_mim_m3_1 w=6.74 l=6.74 m=1
xcapn8 sourcen platen8 sky130_fd_pr__cap_mim_m3_1 w=6.74 l=6.74 m=1
xswp8 platep8 c3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xswn8 platen8 c3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xcapp9 sourcep platep9 sky130_fd_pr__cap_mim_m3_1 w=7.16 l=7.16 m=1
xcapn9 sourcen platen9 sky130_fd_pr__cap_mim_m3_1 w=7.16 l=7.16 m=1
xswp9 platep9 on9 VSS VSS sky130_fd_pr__nfet_01v8 w=3.72 l=0.15 ad=1.079 as=1.079 pd=8.02 ps=8.02
xswn9 platen9 on9 VSS VSS sky130_fd_pr__nfet_01v8 w=3.72 l=0.15 ad=1.079 as=1.079 pd=8.02 ps=8.02
xcapp10 sourcep platep10 sky130_fd_pr__cap_mim_m3_1 w=7.68 l=7.68 m=1
xcapn10 sourcen platen10 sky130_fd_pr__cap_mim_m3_1 w=7.68 l=7.68 m=1
xswp10 platep10 on10 VSS VSS sky130_fd_pr__nfet_01v8 w=4.28 l=0.15 ad=1.241 as=1.241 pd=9.14 ps=9.14
xswn10 platen10 on10 VSS VSS sky130_fd_pr__nfet_01v8 w=4.28 l=0.15 ad=1.241 as=1.241 pd=9.14 ps=9.14
xcapp11 sourcep platep11 sky130_fd_pr__cap_mim_m3_1 w=8.28 l=8.28 m=1
xcapn11 sourcen platen11 sky130_fd_pr__cap_mim_m3_1 w=8.28 l=8.28 m=1
xswp11 platep11 on11 VSS VSS sky130_fd_pr__nfet_01v8 w=4.98 l=0.15 ad=1.444 as=1.444 pd=10.54 ps=10.54
xswn11 platen11 on11 VSS VSS sky130_fd_pr__nfet_01v8 w=4.98 l=0.15 ad=1.444 as=1.444 pd=10.54 ps=10.54
xcapp12 sourcep platep12 sky130_fd_pr__cap_mim_m3_1 w=9.00 l=9.00 m=1
xcapn12 sourcen platen12 sky130_fd_pr__cap_mim_m3_1 w=9.00 l=9.00 m=1
xswp12 platep12 seg3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xswn12 platen12 seg3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xcapp13 sourcep platep13 sky130_fd_pr__cap_mim_m3_1 w=9.92 l=9.92 m=1
xcapn13 sourcen platen13 sky130_fd_pr__cap_mim_m3_1 w=9.92 l=9.92 m=1
xswp13 platep13 on13 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
xswn13 platen13 on13 VSS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=0.15 ad=2.071 as=2.071 pd=14.86 ps=14.86
xcapp14 sourcep platep14 sky130_fd_pr__cap_mim_m3_1 w=11.09 l=11.09 m=1
xcapn14 sourcen platen14 sky130_fd_pr__cap_mim_m3_1 w=11.09 l=11.09 m=1
xswp14 platep14 on14 VSS VSS sky130_fd_pr__nfet_01v8 w=8.92 l=0.15 ad=2.587 as=2.587 pd=18.42 ps=18.42
xswn14 platen14 on14 VSS VSS sky130_fd_pr__nfet_01v8 w=8.92 l=0.15 ad=2.587 as=2.587 pd=18.42 ps=18.42
xcapp15 sourcep platep15 sky130_fd_pr__cap_mim_m3_1 w=12.65 l=12.65 m=1
xcapn15 sourcen platen15 sky130_fd_pr__cap_mim_m3_1 w=12.65 l=12.65 m=1
xswp15 platep15 on15 VSS VSS sky130_fd_pr__nfet_01v8 w=11.62 l=0.15 ad=3.37 as=3.37 pd=23.82 ps=23.82
xswn15 platen15 on15 VSS VSS sky130_fd_pr__nfet_01v8 w=11.62 l=0.15 ad=3.37 as=3.37 pd=23.82 ps=23.82

* wire load estimate
cwoutp outp VSS 5f
cwoutn outn VSS 5f
cwsourcep sourcep VSS 4f
cwsourcen sourcen VSS 4f

.ends ctle_stage
