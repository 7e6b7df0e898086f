.subckt slicer inp inn refp refn clk q qb VDD VSS

* tail switch
xtail tail clk VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=0.58 as=0.87 pd=9.16 ps=13.74

* main and threshold pairs, 13 um for the offset budget
xmainp dm inp tail VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.8275 pd=14.9 ps=22.35
xmainn dp inn tail VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.8275 pd=14.9 ps=22.35
xrefp dp refp tail VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.8275 pd=14.9 ps=22.35
xrefn dm refn tail VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.8275 pd=14.9 ps=22.35

* cross-coupled latch
xlatchnm outm outp dm VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlatchnp outp outm dp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlatchpm outm outp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=6.58
xlatchpp outp outm VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=6.58

* reset
xresetom outm clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetop outp clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetdm dm clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetdp dp clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nand sr latch, outm low sets q
xsetp q outm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsetfp q qb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsetn q outm setmid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsetfn setmid qb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetp qb outp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetfp qb q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetn qb outp resetmid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetfn resetmid q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends slicer
