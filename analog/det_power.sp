.subckt det_power inp inn bpp bpn lfsel t0 t1 t2 t3 vint vidle vtop vbn VDD VSS
.ends det_power
