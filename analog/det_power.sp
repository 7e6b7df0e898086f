.subckt det_power inp inn bpp bpn lfsel t0 t1 t2 t3 vint vidle vtop vbn VDD VSS

* select inverter
xpli lfselb lfsel VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnli lfselb lfsel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low-pass, a divider of about 0.5 with 12 kohm thevenin into the trimmed capacitors, so the low band meets
* the squarer at the band-pass level
xrlowp inp lowp VSS sky130_fd_pr__res_high_po_0p69 l=49.6
xrlown inn lown VSS sky130_fd_pr__res_high_po_0p69 l=49.6
xrlowshunt lowp lown VSS sky130_fd_pr__res_high_po_0p35 l=45.5
* fixed capacitance as nmos gates, so that it follows the mos part of the band-pass capacitance over the corners
* and the trimmed corner tracks the band-pass centre
xmclowp VSS lowp VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmclown VSS lown VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* trim, same code and direction as the band-pass
xct0p lowp tl0p sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xct0n lown tl0n sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xst0p tl0p t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst0n tl0n t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xct1p lowp tl1p sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
xct1n lown tl1n sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26
xst1p tl1p t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xst1n tl1n t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xct2p lowp tl2p sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26
xct2n lown tl2n sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26
xst2p tl2p t2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xst2n tl2n t2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xct3p lowp tl3p sky130_fd_pr__cap_mim_m3_1 w=4.67 l=4.67
xct3n lown tl3n sky130_fd_pr__cap_mim_m3_1 w=4.67 l=4.67
xst3p tl3p t3 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xst3n tl3n t3 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* quiet bias
* vbn also feeds the comparator preamplifier tails, which the slicers kick at the word clock, so the cell
* takes it through an rc of about 25 ns
xrvbn vbn vbnquiet VSS sky130_fd_pr__res_high_po_0p35 l=53
xcvbn vbnquiet VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* pmos bias from one unit tail
* the diode current crosses two equal resistors, so psplitup and psplitdown sit the same step (about 55 mV)
* above and below pbias, where every squarer gate is biased
xnbias psplitdown vbnquiet VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsplitdown pbias psplitdown VSS sky130_fd_pr__res_high_po_2p85 l=8.6
xrsplitup psplitup pbias VSS sky130_fd_pr__res_high_po_2p85 l=8.6
* m=3 keeps the squarers near their former overdrive one step below the diode
xpbias psplitup psplitup VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* band select
* the squarer gates of the band not selected are pulled to VDD through their bias resistors
* the switches that pass pbias are lvt, since a standard pmos at 0.9 V of gate drive is nearly off at ss_cold and
* lets the gate bias drift with the signal
xplowon lowbias lfselb pbias VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplowoff lowbias lfsel VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpbandon bandbias lfsel pbias VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpbandoff bandbias lfselb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ac coupling to the squarer gates, corner near 4 MHz
xcclowp lowp glowp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcclown lown glown sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xccbandp bpp gbandp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xccbandn bpn gbandn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xrglowp glowp lowbias VSS sky130_fd_pr__res_high_po_0p35 l=215
xrglown glown lowbias VSS sky130_fd_pr__res_high_po_0p35 l=215
xrgbandp gbandp bandbias VSS sky130_fd_pr__res_high_po_0p35 l=215
xrgbandn gbandn bandbias VSS sky130_fd_pr__res_high_po_0p35 l=215

* squarers, drains tied so the current rises with the square of the difference
xpsqlowp square glowp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsqlown square glown VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsqbandp square gbandp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsqbandn square gbandn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* l=32 leaves about 0.7 V across the squarer devices at ss_hot, so they stay saturated with the signal on
xrsquare square VSS VSS sky130_fd_pr__res_high_po_0p69 l=32

* idle squarer and top reference
* gates filtered like the squarer gates, so that a ripple on pbias reaches both squarers alike
xrgidle gateidle pbias VSS sky130_fd_pr__res_high_po_0p35 l=215
xcgidle gateidle VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xpidle vidle gateidle VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xridle vidle VSS VSS sky130_fd_pr__res_high_po_0p69 l=32
* the top pair is a squarer held at a fixed split, so vtop - vidle follows the squarers' own curvature and the
* threshold full scale tracks their gain at every corner
xrgtopup gatetopup psplitup VSS sky130_fd_pr__res_high_po_0p35 l=215
xcgtopup gatetopup VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xrgtopdown gatetopdown psplitdown VSS sky130_fd_pr__res_high_po_0p35 l=215
xcgtopdown gatetopdown VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xptopup vtop gatetopup VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xptopdown vtop gatetopdown VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrtop vtop VSS VSS sky130_fd_pr__res_high_po_0p69 l=32
* off copies of the deselected squarer pair, whose leakage at the hot fast corner would otherwise reach vint
* alone (2.8 mV at ff, 100 C)
xpidleoff vidle VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xptopoff vtop VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* integrator, about 100 ns with the 16 kohm squarer load in series
xrint square vint VSS sky130_fd_pr__res_high_po_0p35 l=106.7
xcint vint VSS sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8

* wire load estimate
cwlowp lowp VSS 3f
cwlown lown VSS 3f
cwsquare square VSS 3f
cwvint vint VSS 3f
.ends det_power
