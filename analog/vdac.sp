.subckt vdac b0 b1 b2 b3 b4 b5 b6 b7 vlo vhi out VDD VSS
.ends vdac
