* 2.5 nH differential coil, pi model, Q of 11 at 2.4 GHz
* The kit has no inductor, so this ideal model stands in for the coil and is never drawn.
* Each end carries 65 fF of oxide capacitance over 300 Ohm of substrate.
.subckt coil LP LN VSS
L1 LP MID 2.5n
R1 MID LN 3.4
C1 LP SUBP 65f
R2 SUBP VSS 300
C2 LN SUBN 65f
R3 SUBN VSS 300
.ends coil
