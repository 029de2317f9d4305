* vwin: clocked window comparator on VCTRL, one StrongARM latch and SR latch a threshold
.subckt vwin VDD VSS CLK VCTRL VLO VHI VLOW VHIGH

* Reference decoupling
* The ladder's taps have about 15 kOhm and no capacitance of their own, so the pairs' kick at the
* decision moved VHI by 180 mV and the trip points by as much. Each tap gets about the capacitance
* that VCTRL has (C2 and the varactors), so both inputs of a pair move alike.
XCLO VLO VSS cap_cmim w=30.4u l=30.4u ; 1.4 pF
XCHI VHI VSS cap_cmim w=30.4u l=30.4u ; 1.4 pF

* Clock phases
XMC1N clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; the only load on CLK
XMC1P clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
XMC2N clkd clkb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the high side's tail and resets
XMC2P clkd clkb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS

* Low threshold, PMOS StrongARM
* The PMOS pair keeps 0.6 V of gate drive at VLO with 1.14 V, where an NMOS pair would sit near
* its threshold in the cold. It evaluates while clkb is low and resets its four nodes to VSS.
XMLT ltail clkb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; tail switch, 50 mV drop at the decision
XMLA la VCTRL ltail VDD sg13_lv_pmos w=6u l=0.5u ng=2 as=1.38p ad=1.14p ps=9.38u pd=6.76u ; long against the pocket implants, 3 um^2 for 2 to 3 mV of sigma
XMLB lb VLO ltail VDD sg13_lv_pmos w=6u l=0.5u ng=2 as=1.38p ad=1.14p ps=9.38u pd=6.76u ; matched to MLA
XMLC lq lqb la VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; latch, regenerates from the pair's current
XMLD lqb lq lb VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to MLC
XMLE lq lqb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; latch pull-down
XMLF lqb lq VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to MLE
XMLR1 la clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; resets clear the last decision
XMLR2 lb clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to MLR1
XMLR3 lq clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset
XMLR4 lqb clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to MLR3

* Low hold, NOR SR latch
* lq rises when VCTRL is below VLO and sets VLOW. Both inputs sit low through the reset. The two
* gates are equal, so lq and lqb see the same load and the latch adds no offset.
XMLN1 lhold lq VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR pull-down
XMLN2 lhold VLOW VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR pull-down
XMLP1 lnor1 lq VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, twice the NMOS
XMLP2 lhold VLOW lnor1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair
XMLN3 VLOW lqb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as MLN1
XMLN4 VLOW lhold VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as MLN2
XMLP3 lnor2 lqb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as MLP1
XMLP4 VLOW lhold lnor2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as MLP2

* High threshold, NMOS StrongARM
* The NMOS pair keeps 0.65 V of gate drive at VHI, where a PMOS pair would have under 0.4 V.
* It evaluates while clkd is high and resets its four nodes to VDD.
XMHT htail clkd VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail switch, 50 mV drop at the decision
XMHA ha VCTRL htail VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=0.94p ad=0.76p ps=6.88u pd=4.76u ; long against the pocket implants, 2 um^2 for 2 to 3 mV of sigma
XMHB hb VHI htail VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=0.94p ad=0.76p ps=6.88u pd=4.76u ; matched to MHA
XMHC hq hqb ha VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; latch, regenerates from the pair's current
XMHD hqb hq hb VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to MHC
XMHE hq hqb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; latch pull-up
XMHF hqb hq VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to MHE
XMHR1 ha clkd VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; resets clear the last decision
XMHR2 hb clkd VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to MHR1
XMHR3 hq clkd VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset
XMHR4 hqb clkd VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to MHR3

* High hold, NAND SR latch
* hq falls when VCTRL is above VHI and sets VHIGH. Both inputs sit high through the reset, and
* the two gates are equal as in the low hold.
XMHP1 VHIGH hq VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND pull-up
XMHP2 VHIGH hhold VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NAND pull-up
XMHN1 hnand1 hq VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair
XMHN2 VHIGH hhold hnand1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair
XMHP3 hhold hqb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as MHP1
XMHP4 hhold VHIGH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as MHP2
XMHN3 hnand2 hqb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as MHN1
XMHN4 hhold VHIGH hnand2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as MHN2

.ends vwin
