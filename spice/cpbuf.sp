* cpbuf: unity-gain buffer that holds DUMP at VCTRL
.subckt cpbuf VDD VSS VCTRL DUMP IAMP

* Bias from IAMP (20 uA drawn out by the bias block)
XMB1 IAMP IAMP VDD VDD sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; diode
XMB2 nbias IAMP VDD VDD sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 20 uA into the NMOS diode
XMB3 nbias nbias VSS VSS sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; W/L 10, near 0.1 V Vds(sat) for the tail

* Input stage
* An NMOS pair is used because a PMOS pair runs out of headroom above 0.6 V at 1.14 V. The pair
* is wide so that its Vgs stays under 0.3 V cold (tail still saturated at VCTRL 0.4 V), and the
* load is wide so that its drains sit high enough for the pair at VCTRL 0.8 V hot.
XMT tail nbias VSS VSS sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 20 uA tail
XMI1 first VCTRL tail VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; weak inversion, Vgs 0.10 to 0.30 V over corners
XMI2 mirror DUMP tail VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; matched to MI1
XML1 mirror mirror VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; W/L 40, Vsg 0.36 to 0.42 V at 10 uA
XML2 first mirror VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matched to ML1

* Class-A output
* MO is 12 times a load device and carries 120 uA, the same as MS, so the stage is balanced
* with no systematic offset. MS at 120 uA lets DUMP sink 100 uA.
XMO DUMP first VDD VDD sg13_lv_pmos w=240u l=0.5u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u ; 12 times ML2
XMS DUMP nbias VSS VSS sg13_lv_nmos w=120u l=2u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u ; 6 times MT

* Miller compensation
XRC first zero VSS rppd w=1u l=10u b=0 ; 2.6 kOhm, moves the right-half-plane zero out
XCC zero DUMP cap_cmim w=25u l=25u ; 0.94 pF, closed-loop bandwidth 25 to 90 MHz over corners
XCH DUMP VSS cap_cmim w=18u l=18u ; 0.49 pF, holds DUMP while a pump source is steered away for a short pulse

.ends cpbuf
