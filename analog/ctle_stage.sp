.subckt ctle_stage inp inn outp outn c0 c1 c2 c3 vbn VDD VSS

* loads, about 0.41 V drop at typical
xrloadp VDD outp VSS sky130_fd_pr__res_high_po_2p85 l=4.89
xrloadn VDD outn VSS sky130_fd_pr__res_high_po_2p85 l=4.89

* input pair, lvt for headroom at 0.72 VDD input common mode
* w=30 trades gm against the output pole
xpairp outn inp sourcep VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=31.74 ps=31.74
xpairn outp inn sourcen VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=31.74 ps=31.74

* tails, 12 units a side, 4.2 mW for both stages at typical
xtailp sourcep vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailn sourcen vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration resistor, about 1 kohm for 0 dB dc gain against the loads
xrdegen sourcep sourcen VSS sky130_fd_pr__res_high_po_2p85 l=7.40

* degeneration capacitor, fixed part and binary units a side switched to VSS
* switch width follows its capacitor, so every bit has the same rc
xcapfixp sourcep VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=1
xcapfixn sourcen VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 m=1
xcapp0 sourcep plate0p sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=1
xcapn0 sourcen plate0n sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=1
xswp0 plate0p c0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn0 plate0n c0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapp1 sourcep plate1p sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=2
xcapn1 sourcen plate1n sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=2
xswp1 plate1p c1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn1 plate1n c1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapp2 sourcep plate2p sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=4
xcapn2 sourcen plate2n sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=4
xswp2 plate2p c2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn2 plate2n c2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapp3 sourcep plate3p sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=8
xcapn3 sourcen plate3n sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 m=8
xswp3 plate3p c3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn3 plate3n c3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimate
cwoutp outp VSS 5f
cwoutn outn VSS 5f
cwsourcep sourcep VSS 4f
cwsourcen sourcen VSS 4f

.ends ctle_stage
