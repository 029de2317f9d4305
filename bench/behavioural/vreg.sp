* vreg, behavioural
.subckt vreg VDD VSS IREG VDDQ
Rterm IREG VDD 10k
Eq VDDQ VSS VDD VSS 0.875
.ends vreg
