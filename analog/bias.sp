.subckt bias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd VDD VSS

* reference diode
* long devices at eight to one, so the pmos branch costs 6.25 uA and its drain voltage matters little
xref iref iref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefcap VSS iref VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos mirror branch
xmirror pgate iref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode pgate pgate psrc VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* always-on copy of the line switches, so every source sees the same drop
xpdummy psrc VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgatecap pgate VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* constant-gm reference for the ctle and summer tails
* The core devices are the line diode's unit, so the tails copy a current whose gm follows 1/rcore.
* The core stays on in power-down, so the lines wake as fast as the mirrored ones.
xcore1 nbcore nbcore VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcore2 pcore nbcore score VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcore score VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.5
xcorep1 pcore pcore pcoresrc VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcorep2 nbcore pcore pcoresrc VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcoredummy pcoresrc VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcorecap pcore VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up, off in power-down
xsupull supull pd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsuload start nbcore supull VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsusense start nbcore VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsuoff start pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsukick pcore start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbn_ctle line
* every line is a unit diode fed with 50 uA, its own switches and about 2 pF of gate capacitance
* lvt sources keep the mirror node close to the reference diode's voltage
xswctle sctle pd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrcctle vbn_ctle pcore sctle VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdioctle vbn_ctle vbn_ctle VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoffctle vbn_ctle pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcapctle VSS vbn_ctle VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vbn_sum line
xswsum ssum pd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrcsum vbn_sum pcore ssum VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiosum vbn_sum vbn_sum VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoffsum vbn_sum pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcapsum VSS vbn_sum VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vbn_tap line
xswtap stap pd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrctap vbn_tap pgate stap VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiotap vbn_tap vbn_tap VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xofftap vbn_tap pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcaptap VSS vbn_tap VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vbn_det line
xswdet sdet pd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrcdet vbn_det pgate sdet VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiodet vbn_det vbn_det VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoffdet vbn_det pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcapdet VSS vbn_det VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vdac reference taps
* 36 equal segments of 25 kohm, 23 below the low tap, 10 between, 3 above the high tap
* 10 segments give the dlev dac about 1.35 times the largest data level found at ss_hot, about 7.2 mV a step
xr1 VSS rl1 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr2 rl1 rl2 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr3 rl2 rl3 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr4 rl3 rl4 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr5 rl4 rl5 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr6 rl5 rl6 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr7 rl6 rl7 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr8 rl7 rl8 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr9 rl8 rl9 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr10 rl9 rl10 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr11 rl10 rl11 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr12 rl11 rl12 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr13 rl12 rl13 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr14 rl13 rl14 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr15 rl14 rl15 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr16 rl15 rl16 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr17 rl16 rl17 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr18 rl17 rl18 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr19 rl18 rl19 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr20 rl19 rl20 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr21 rl20 rl21 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr22 rl21 rl22 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr23 rl22 taplo VSS sky130_fd_pr__res_high_po_0p35 l=24
xr24 taplo rm0 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr25 rm0 rm1 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr26 rm1 rm2 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr27 rm2 rm3 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr28 rm3 rm4 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr29 rm4 rm5 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr30 rm5 rm6 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr31 rm6 rm7 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr32 rm7 rm8 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr33 rm8 taphi VSS sky130_fd_pr__res_high_po_0p35 l=24
xr34 taphi rh1 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr35 rh1 rh2 VSS sky130_fd_pr__res_high_po_0p35 l=24
xr36 rh2 VDD VSS sky130_fd_pr__res_high_po_0p35 l=24
xtapcaplo VSS taplo VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtapcaphi VSS taphi VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vr_hi buffer
* Both references are two-stage miller buffers, because the dlev ladder draws up to 4.3 uA
* that changes with its code. A plain divider within the budget made the dac non-monotonic.
xtailhi comhi iref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinfbhi diodehi vr_hi comhi VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinrefhi firsthi taphi comhi VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide loads hold the diode node high enough for the input pair with taphi at 0.92 VDD
xloadhi diodehi diodehi VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadouthi firsthi diodehi VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xouthi vr_hi firsthi VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkhi vr_hi iref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnullhi firsthi nullhi VSS sky130_fd_pr__res_high_po_0p35 l=30
xcomphi nullhi vr_hi sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
xdecaphi vr_hi VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1

* vr_lo buffer
* its sink carries 6.25 uA, above the largest ladder current that flows in from vr_hi
xtaillo comlo iref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinfblo diodelo vr_lo comlo VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinreflo firstlo taplo comlo VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadlo diodelo diodelo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadoutlo firstlo diodelo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutlo vr_lo firstlo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinklo vr_lo iref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnulllo firstlo nulllo VSS sky130_fd_pr__res_high_po_0p35 l=30
xcomplo nulllo vr_lo sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
xdecaplo vr_lo VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1

.ends bias
