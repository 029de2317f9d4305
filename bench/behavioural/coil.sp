* coil, behavioural
.subckt coil LP LN VSS
L1 LP LN 2.5n
.ends coil
