.subckt dfe_half inp inn fbp fbn clk dlevp dlevn vbn itap itap2 sign d db e eb VDD VSS

* second tap from this path's own decision
xsummer inp inn fbp fbn d db sign outp outn vbn itap itap2 VDD VSS dfe_summer

* data slicer, threshold pair shorted
xdata outp outn dlevn dlevn clk d db VDD VSS slicer

* error slicer against dlev
xlevel outp outn dlevp dlevn clk e eb VDD VSS slicer

.ends dfe_half
