.subckt dfe_summer inp inn fbp fbn f2p f2n sign outp outn vbn itap itap2 VDD VSS

* main pair, degenerated so the gain follows the ratio of loads to degeneration, about -3.5 dB
* 15 units a side (1.5 mA at typical) put the swing of a fully steered pair well above the data level
* The lvt pair keeps the sources, and so the tails, about 80 mV higher at ss_hot, where the ctle
* output sits at 1.22 V.
xmainp outn inp sourcep VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmainn outp inn sourcen VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtailp sourcep vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailn sourcen vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdegen sourcep sourcen VSS sky130_fd_pr__res_high_po_2p85 l=8.2

* tap pair, q on fbp pulls outp down
xtapp outp fbp itap VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtapn outn fbn itap VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second tap pair, d on f2p pulls outp down while sign is low
* Its gates swing rail to rail, so half the first pair's width steers its 120 uA full scale and loads the
* outputs and the data slicer least.
xtap2p outp gate2p itap2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap2n outn gate2n itap2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sign mux on the second pair's gates
* Minimum transmission gates: they drive only the pair's gates, and the data slicer drives them.
xsignbn signb sign VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsignbp signb sign VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpassdn gate2p signb f2p VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpassdp gate2p sign f2p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpassdbn gate2n signb f2n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpassdbp gate2n sign f2n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswapdn gate2n sign f2p VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswapdp gate2n signb f2p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswapdbn gate2p sign f2n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswapdbp gate2p signb f2n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* loads, about 560 ohm for a 45 ps time constant with two slicers
xloadp top outp VSS sky130_fd_pr__res_high_po_2p85 l=4.0
xloadn top outn VSS sky130_fd_pr__res_high_po_2p85 l=4.0

* common mode feedback
* The loads hang from a pmos whose gate holds the output common mode at 0.69 VDD.
* A fixed drop across the loads alone moves about 18 % with the resistor corner,
* which with the supply spread leaves no room inside 1.0 to 1.45 V over the tap range.
* wide enough to hold the common mode with both tails and the tap at ss_hot
xtop top cmgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.58 ps=240.58
xsensep outp cm VSS sky130_fd_pr__res_high_po_0p35 l=20
xsensen outn cm VSS sky130_fd_pr__res_high_po_0p35 l=20
xrefhigh VDD ref VSS sky130_fd_pr__res_high_po_0p35 l=20
xreflow ref VSS VSS sky130_fd_pr__res_high_po_0p35 l=45
xsense mirror cm cmtail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefer cmgate ref cmtail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt mirror keeps the pair in saturation at ss_cold
xmirror mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirrorout cmgate mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmtail cmtail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* miller compensation, about 200 fF
xcomp cmgate top sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends dfe_summer
