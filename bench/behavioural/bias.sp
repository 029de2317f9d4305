* bias, behavioural
.subckt bias VDD VSS EN IPUMP IVCO IAMP IREG VMID VLO VHI
Ipump IPUMP VSS 25u
Ivco IVCO VSS 50u
Iamp IAMP VSS 20u
Ireg IREG VSS 20u
Emid VMID VSS VDD VSS 0.5
Elo VLO VSS VDD VSS 0.375
Ehi VHI VSS VDD VSS 0.625
.ends bias
