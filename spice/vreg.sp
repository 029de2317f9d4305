* vreg: quiet rail VDDQ for the divider chain
.subckt vreg VDD VSS IREG VDDQ

* reference mirror, 10 um fingers throughout so the 385:1 ratio holds
XMPB IREG IREG VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* current source into VDDQ
* Weak inversion (0.5 uA/um) keeps the source saturated on the 0.15 V that VDDQ leaves it.
* Its gate sits on a large MOS capacitor to VDD so that Vsg barely moves with ripple,
* because the 3 pF of gate-drain overlap to the quiet rail would otherwise pull the gate.
XRG IREG gsrc VSS rppd w=0.5u l=2u b=0
XMPS VDDQ gsrc VDD VDD sg13_lv_pmos w=15400u l=0.5u ng=1540 as=2929p ad=2926p ps=1.601e+04u pd=1.599e+04u
XMPC VDD gsrc VDD VDD sg13_lv_pmos w=3000u l=5u ng=300 as=573p ad=570p ps=3135u pd=3114u

* start-up kick
* Pulls the source gate down while VDDQ sits well below the tap. The 20 uA reference
* alone needs several microseconds to slew the gate capacitance. It also lifts VDDQ to
* about 0.6 V before IREG appears, and is off in regulation (Vgs near zero).
XMNK gsrc tap VDDQ VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NMOS bias, 10 uA
XMPN nbias IREG VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMNB nbias nbias VSS VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* supply tap and replica level shift
* The replica runs at the sense device's current density, so VDDQ lands on the tap.
XRT VDD tap VSS rppd w=1u l=16u b=0
XRB tap VSS VSS rppd w=1u l=140u b=0
XMPR repl repl tap tap sg13_lv_pmos w=10u l=0.26u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMNR repl nbias VSS VSS sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* reference filter, 200 kOhm and 14.7 pF (54 kHz)
XRF repl vref VSS rppd w=0.5u l=385u b=0
XCF1 vref VSS cap_cmim w=70u l=70u
XCF2 vref VSS cap_cmim w=70u l=70u

* shunt loop
* Sense device in its own well so body effect does not carry VDD ripple onto VDDQ.
* The sense resistor is kept low to hold the second pole near 150 MHz.
XMPF sense vref VDDQ VDDQ sg13_lv_pmos w=150u l=0.26u ng=30 as=30p ad=28.5p ps=172u pd=161.4u
XRX sense VSS VSS rppd w=1u l=11u b=0
XMNS VDDQ sense VSS VSS sg13_lv_nmos w=300u l=0.13u ng=30 as=60p ad=57p ps=332u pd=311.4u

* VDDQ decoupling, 118 pF
XCQ1 VDDQ VSS cap_cmim w=70u l=70u
XCQ2 VDDQ VSS cap_cmim w=70u l=70u
XCQ3 VDDQ VSS cap_cmim w=70u l=70u
XCQ4 VDDQ VSS cap_cmim w=70u l=70u
XCQ5 VDDQ VSS cap_cmim w=70u l=70u
XCQ6 VDDQ VSS cap_cmim w=70u l=70u
XCQ7 VDDQ VSS cap_cmim w=70u l=70u
XCQ8 VDDQ VSS cap_cmim w=70u l=70u
XCQ9 VDDQ VSS cap_cmim w=70u l=70u
XCQ10 VDDQ VSS cap_cmim w=70u l=70u
XCQ11 VDDQ VSS cap_cmim w=70u l=70u
XCQ12 VDDQ VSS cap_cmim w=70u l=70u
XCQ13 VDDQ VSS cap_cmim w=70u l=70u
XCQ14 VDDQ VSS cap_cmim w=70u l=70u
XCQ15 VDDQ VSS cap_cmim w=70u l=70u
XCQ16 VDDQ VSS cap_cmim w=70u l=70u

* filter bypass at start-up
* At rest the replica carries no current and the filter charges to about 0.89 V, so a
* transmission gate shorts RF until a timer runs out. The timer charges only from a copy of
* IREG, so it starts once the source gate has slewed. Only a long NMOS discharges it, so a
* supply dip cannot retrigger the bypass. After EN falls the bypass acts again 6.9 to 20.8 us
* later (fast to slow), and for its full length only after 13 to 40 us (rearm block deck).
XMPT timer IREG VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1/10 of MPB, 2 uA
XCT timer VSS cap_cmim w=70u l=70u ; 7.4 pF, the gate opens 2.8 to 3.6 us after EN
XMNT timer VDD VSS VSS sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; re-arm leak, 0.3 to 1 uA, so the timer ends within 25 mV of VDD
XMI1 run timer VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long to limit the crowbar current on the slow timer ramp
XMI2 run timer VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long to limit the crowbar current on the slow timer ramp
XMI3 runb run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
XMI4 runb run VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
XMNX repl run vref VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 2 kOhm with the PMOS, 30 ns on the filter capacitance
XMPX repl runb vref vref sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; own well, so no junction to VDD on the filtered node

.ends vreg
