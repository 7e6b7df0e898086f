.subckt slicer inp inn refp refn clk q qb VDD VSS

* tail switch, sized for the slow corners
xtail tail clk VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* main and threshold pairs, 13 um for the offset budget
xmainp dm inp tail VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.8275 pd=14.9 ps=22.35
xmainn dp inn tail VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.8275 pd=14.9 ps=22.35
xrefp dp refp tail VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.8275 pd=14.9 ps=22.35
xrefn dm refn tail VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.8275 pd=14.9 ps=22.35

* kickback neutralisation on the main pair
* Half-width devices from each input to the opposite drain cancel the differential kickback,
* because the error slicer beside this one would otherwise shift its threshold by about 10 mV.
* The threshold pair has none, so refp and refn need a quiet or decoupled source.
xneutralp dp inp dp VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.46 ps=14.92
xneutraln dm inn dm VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.46 ps=14.92

* cross-coupled latch
xlatchnm outm outp dm VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xlatchnp outp outm dp VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xlatchpm outm outp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xlatchpp outp outm VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* precharge, strong enough to clear the last decision in the reset half
xprechargeom outm clk VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xprechargeop outp clk VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xprechargedm dm clk VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xprechargedp dp clk VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* latch output inverters
xinvertmn setm outm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvertmp setm outm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvertpn setp outp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvertpp setp outp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* push-pull sr stage, both outputs switch at once
xpullupq q outm VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpulldownq q setp VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=6.58
xpullupqb qb outp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpulldownqb qb setm VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=6.58

* weak keeper holds the decision through reset
xkeepqn q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepqp q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepqbn qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepqbp qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends slicer
