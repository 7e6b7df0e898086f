.subckt dfe_half inp inn fbp fbn clk dlevp dlevn vbn itap d db e eb VDD VSS

xsummer inp inn fbp fbn outp outn vbn itap VDD VSS dfe_summer

* data slicer, threshold pair shorted
xdata outp outn dlevn dlevn clk d db VDD VSS slicer

* error slicer against dlev
xlevel outp outn dlevp dlevn clk e eb VDD VSS slicer

.ends dfe_half
