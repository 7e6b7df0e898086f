.subckt det_bpf inp inn tonep tonen tsel t0 t1 t2 t3 outp outn pd VDD VSS
.ends det_bpf
