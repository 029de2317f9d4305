* lpf, behavioural
.subckt lpf VDD VSS VCTRL VSET HOLD
R1 VCTRL c1top 24k
C1 c1top VSS 22p
C2 VCTRL VSS 0.8p
.ends lpf
