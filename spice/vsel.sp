* vsel: hold preset selector, S1 S0 = 00 VMID, 01 VLO, 10 VHI
.subckt vsel VDD VSS VMID VLO VHI S0 S1 VSET

* select complements
XMI0N s0b S0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI0P s0b S0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1N s1b S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P s1b S1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Each path is a transmission gate of two series pairs, so it decodes its own code and 11
* selects nothing. The 0.45 to 0.75 V presets leave each polarity near threshold at the slow
* corner, so the pairs are wide: about 4 kOhm a path there, against the ladder's 15 kOhm taps.

* VMID on 00
XMMN1 VMID s0b mn_mid VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMMN2 mn_mid s1b VSET VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMMP1 VMID S0 mp_mid VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMMP2 mp_mid S1 VSET VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* VLO on 01
XMLN1 VLO S0 mn_lo VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLN2 mn_lo s1b VSET VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLP1 VLO s0b mp_lo VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMLP2 mp_lo S1 VSET VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* VHI on 10
XMHN1 VHI s0b mn_hi VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMHN2 mn_hi S1 VSET VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMHP1 VHI S0 mp_hi VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMHP2 mp_hi s1b VSET VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

Cwset VSET VSS 5f $ wire estimate, bias to filter

.ends vsel
