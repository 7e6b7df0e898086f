.subckt dfe_summer inp inn fbp fbn outp outn vbn itap VDD VSS
.ends dfe_summer
