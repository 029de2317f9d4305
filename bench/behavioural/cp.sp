* cp, behavioural
.subckt cp VDD VSS UP UPB DN DNB VCTRL DUMP IPUMP
Rterm IPUMP VDD 10k
Bup VSS VCTRL I = 50u*0.5*(1+tanh(40*(v(UP)-v(VDD)/2)))
Bdn VCTRL VSS I = 50u*0.5*(1+tanh(40*(v(DN)-v(VDD)/2)))
Rdump DUMP VSS 1meg
.ends cp
