* lpf: passive second-order loop filter with hold switches
.subckt lpf VDD VSS VCTRL VSET HOLD

* Zero resistor, 24 kOhm
XR1 VCTRL c1top VSS rppd w=1u l=93.15u b=0 ; 24.0 kOhm measured at typical

* C1, 22 pF in four plates
XC1A c1top VSS cap_cmim w=60.5u l=60.5u ; 5.50 pF each, kept under the 75 um plate limit
XC1B c1top VSS cap_cmim w=60.5u l=60.5u
XC1C c1top VSS cap_cmim w=60.5u l=60.5u
XC1D c1top VSS cap_cmim w=60.5u l=60.5u

* C2 is drawn as the 1.4 pF target on VCTRL less the 0.65 pF that the varactors put there at typical
* (the vco bench's cvctrl_pf, from a settled 0.55 to 0.65 V step at the lock band), so it must be
* redrawn when that figure changes.
XC2 VCTRL VSS cap_cmim w=22.11u l=22.11u ; 0.74 pF drawn, 0.75 pF with the switch and resistor parasitics

* Hold complement, on the supply of the PMOS switches
XMHN holdb HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives both PMOS switch gates, 0.15 ns edges at typical
XMHP holdb HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
Cwholdb holdb VSS 2f ; wire estimate to both PMOS gates

* Hold switches to VSET
XMNV VCTRL HOLD VSET VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L=0.5u to cut off-state leakage hot
XMPV VCTRL holdb VSET VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; carries the gate near VSET 0.75 V where the NMOS is weak
XMNC c1top HOLD VSET VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; C1 settles in 2 us only through its own switch
XMPC c1top holdb VSET VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends lpf
