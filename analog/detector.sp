.subckt detector inp inn tonep tonen tsel lfsel t0 t1 t2 t3 h0 h1 h2 h3 h4 h5 h6 h7
+ l0 l1 l2 l3 l4 l5 l6 l7 wck det_hi det_lo pd det_pd vbn VDD VSS

* own power-down, either pin
xponpd onmid pd VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpondet awake det_pd onmid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnonpd awake pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnondet awake det_pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoff asleep awake VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnoff asleep awake VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the squarers, their bias and the integrator stay on the bias line itself through either power-down pin,
* so vint, vidle and vtop keep their levels while the buffers, preamplifiers and band-pass sleep
* the switched tails keep their gates on a filtered copy of the line and are cut at their sources, so a wake
* draws no gate charge from the line that the squarers share (a switch on vbn offset vint by 4 mV for some 300 ns)
xrvbnswitched vbn vbnquiet VSS sky130_fd_pr__res_high_po_0p35 l=53
xcvbnswitched vbnquiet VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* source switches of about 100 ohm, some 5 mV under a tail's 50 uA

* comparator clock, stopped low while off
xnckgate1 ckgateb wck ckgatemid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnckgate0 ckgatemid awake VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpckgate1 ckgateb wck VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpckgate0 ckgateb awake VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* driver for the two comparator tails, about 80 fF
xnckdrive ckcomp ckgateb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpckdrive ckcomp ckgateb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* band-pass and power
xbandpass inp inn tonep tonen tsel t0 t1 t2 t3 bandp bandn asleep VDD VSS det_bpf
xpower inp inn bandp bandn lfsel t0 t1 t2 t3 integral idle top vbn VDD VSS det_power

* two-stage unity-gain buffers
* the r-2r input current of the threshold dacs changes with the code, so the references need an output
* resistance of tens of ohms. vint goes through a matched copy, so any buffer offset cancels in vint - vidle
xnidlefb idlediode vidle idletail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnidlein idlestage idle idletail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpidlediode idlediode idlediode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpidlemirror idlestage idlediode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnidletail idletail vbnquiet idletailfoot VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnidletailoff idletailfoot awake VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output device at the mirror's current density, so the first stage balances with no systematic offset
xpidleout vidle idlestage VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnidlesink vidle vbnquiet idlesinkfoot VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnidlesinkoff idlesinkfoot awake VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcidlemiller idlestage idlezero sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xridlezero idlezero vidle VSS sky130_fd_pr__res_high_po_0p69 l=2.1
xcidleload vidle VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

xntopfb topdiode vtop toptail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xntopin topstage top toptail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xptopdiode topdiode topdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xptopmirror topstage topdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xntoptail toptail vbnquiet toptailfoot VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntoptailoff toptailfoot awake VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptopout vtop topstage VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xntopsink vtop vbnquiet topsinkfoot VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntopsinkoff topsinkfoot awake VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctopmiller topstage topzero sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrtopzero topzero vtop VSS sky130_fd_pr__res_high_po_0p69 l=2.1
xctopload vtop VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

xnvintfb vintdiode vint vinttail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnvintin vintstage integral vinttail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpvintdiode vintdiode vintdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpvintmirror vintstage vintdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnvinttail vinttail vbnquiet vinttailfoot VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnvinttailoff vinttailfoot awake VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpvintout vint vintstage VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnvintsink vint vbnquiet vintsinkfoot VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnvintsinkoff vintsinkfoot awake VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcvintmiller vintstage vintzero sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrvintzero vintzero vint VSS sky130_fd_pr__res_high_po_0p69 l=2.1
xcvintload vint VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* first stages pulled to the supply while asleep
* Without them a buffer put to sleep after running keeps its first stage near 0.93 V, and the output
* device stays on against the pull-down below.
xpidleoff idlestage awake VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptopoff topstage awake VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpvintoff vintstage awake VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffered references held low while asleep, when both output devices of each buffer are off
xnvintoff vint asleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnvidleoff vidle asleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnvtopoff vtop asleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* thresholds from vidle to vtop
xthrhi h0 h1 h2 h3 h4 h5 h6 h7 vidle vtop thr_hi VDD VSS thr_dac
xthrlo l0 l1 l2 l3 l4 l5 l6 l7 vidle vtop thr_lo VDD VSS thr_dac

* vint filter
* the preamplifiers take vint through an rc of about 2 ns, so the kick that passes them is filtered
* before it reaches the vint buffer
xrvint vint vintfilter VSS sky130_fd_pr__res_high_po_0p69 l=20.5
xcvint vintfilter VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* preamplifiers
* the slicers kick back tens of millivolts, so resistor-loaded pairs with capacitive outputs keep that off
* vint, vidle and the dac outputs
xnhia himinus vintfilter hitail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhib hiplus thr_hi hitail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhit hitail vbnquiet hitfoot VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhitoff hitfoot awake VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrhia himinus VDD VSS sky130_fd_pr__res_high_po_0p69 l=28.6
xrhib hiplus VDD VSS sky130_fd_pr__res_high_po_0p69 l=28.6
xrhicma himinus hicommon VSS sky130_fd_pr__res_high_po_0p35 l=42.3
xrhicmb hiplus hicommon VSS sky130_fd_pr__res_high_po_0p35 l=42.3

xnloa lominus thr_lo lotail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlob loplus vintfilter lotail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlot lotail vbnquiet lotfoot VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlotoff lotfoot awake VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrloa lominus VDD VSS sky130_fd_pr__res_high_po_0p69 l=28.6
xrlob loplus VDD VSS sky130_fd_pr__res_high_po_0p69 l=28.6
xrlocma lominus locommon VSS sky130_fd_pr__res_high_po_0p35 l=42.3
xrlocmb loplus locommon VSS sky130_fd_pr__res_high_po_0p35 l=42.3

xchia himinus VSS sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xchib hiplus VSS sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcloa lominus VSS sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xclob loplus VSS sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* comparators, threshold pairs shorted at the preamplifier common mode
* det_hi is high when vint is above thr_hi, det_lo is high when vint is below thr_lo
xcomphi hiplus himinus hicommon hicommon ckcomp det_hi det_hib VDD VSS slicer
xcomplo loplus lominus locommon locommon ckcomp det_lo det_lob VDD VSS slicer

* unused outputs carry the load of a synchroniser input
xnloadhi hiload det_hib VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xploadhi hiload det_hib VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnloadlo loload det_lob VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xploadlo loload det_lob VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dac output filters
xcthrhi thr_hi VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcthrlo thr_lo VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* wire load estimate
cwbandp bandp VSS 5f
cwbandn bandn VSS 5f
cwvint vint VSS 10f
cwvidle vidle VSS 10f
cwvtop vtop VSS 10f
cwthrhi thr_hi VSS 5f
cwthrlo thr_lo VSS 5f
cwdethi det_hi VSS 5f
cwdetlo det_lo VSS 5f
cwdethib det_hib VSS 2f
cwdetlob det_lob VSS 2f
cwckcomp ckcomp VSS 5f
cwhiplus hiplus VSS 3f
cwhiminus himinus VSS 3f
cwloplus loplus VSS 3f
cwlominus lominus VSS 3f
.ends detector
