* cpbuf, behavioural
.subckt cpbuf VDD VSS VCTRL DUMP IAMP
Rterm IAMP VDD 10k
Edump DUMP VSS VCTRL VSS 1
.ends cpbuf
