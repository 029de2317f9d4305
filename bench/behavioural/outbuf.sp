* outbuf, behavioural
.subckt outbuf VDD VDDQ VSS IN OUT
Bout OUT VSS V = v(VDD)*0.5*(1+tanh(30*(v(IN)-0.5)))
.ends outbuf
