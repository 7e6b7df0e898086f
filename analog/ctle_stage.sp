.subckt ctle_stage inp inn outp outn c0 c1 c2 c3 vbn VDD VSS
.ends ctle_stage
