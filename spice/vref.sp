* vref: bandgap reference for the quiet rail and the varactor gate bias
.subckt vref VDD VSS EN VREFQ VVAR

* core mirror
* The cascodes hold every mirror drain 0.15 V under VDD, so the copies keep their ratio over
* the supply range. Without them VVAR moved 2.7 mV from 1.14 to 1.26 V at slow and -40 C.
XMP1 SA PG VDD VDD sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 4 uA, long for matching
XMP2 SB PG VDD VDD sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; matched to MP1
XMP3 SQ PG VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 2 uA into RQ
XMP4 SV PG VDD VDD sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 4 uA into the diode stack
XMP5 NB PG VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 2 uA for the tails
XMP6 TMR PG VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 uA into the start-up timer
XCC PG VDD cap_cmim w=30u l=30u ; 1.4 pF, dominant pole of the core loop, PG follows VDD
XMC1 A VC SA VDD sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMC2 B VC SB VDD sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMC3 QREF VC SQ VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMC4 V1 VC SV VDD sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMCD VC VC VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; narrow, so VC sits a cascode Vsg plus 0.15 V under VDD
XRC VC VSS VSS rppd w=0.5u l=580u b=0 ; 295 kOhm, 2 uA, and VC starts low at power-up
Cwpg PG VSS 3f ; wire estimate
Cwvc VC VSS 2f ; wire estimate

* bipolar pair, 1:8
XQ1 A A VSS VSS npn13G2 Nx=1
XQ2A E2 E2 VSS VSS npn13G2 Nx=1
XQ2B E2 E2 VSS VSS npn13G2 Nx=1
XQ2C E2 E2 VSS VSS npn13G2 Nx=1
XQ2D E2 E2 VSS VSS npn13G2 Nx=1
XQ2E E2 E2 VSS VSS npn13G2 Nx=1
XQ2F E2 E2 VSS VSS npn13G2 Nx=1
XQ2G E2 E2 VSS VSS npn13G2 Nx=1
XQ2H E2 E2 VSS VSS npn13G2 Nx=1
XR2 B E2 VSS rppd w=1u l=164u b=0 ; 42 kOhm, PTAT share, ratio to R1 sets VREFQ flat within 10 mV
XR1A A VSS VSS rppd w=0.5u l=530u b=0 ; 270 kOhm, Vbe share
XR1B B VSS VSS rppd w=0.5u l=530u b=0 ; as XR1A
Cwa A VSS 2f ; wire estimate
Cwb B VSS 2f ; wire estimate

* core amplifier
* MA2 is 10% wider than MA1, a 6 mV offset that pushes the loop away from the state with both
* bipolars off (A = B = I R1), which the DC solver found at fast and -40 C. The offset is PTAT
* and adds to the bipolars' delta-Vbe, which R2 allows for.
XMA1 AD B TC VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 uA, B on the diode side so PG rises with B
XMA2 PG A TC VSS sg13_lv_nmos w=4.4u l=2u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMA3 AD AD VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; both pair drains follow VDD, so the offset does not
XMA4 PG AD VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA5 TC NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA tail

* tail bias
XMNB NB NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA reference for every tail and sink

* quiet-rail level
XRQ QREF VSS VSS rppd w=0.5u l=488u b=0 ; 248 kOhm at 2 uA, 0.495 V, doubled by the VREFQ buffer

* varactor bias stack
* V1 is the diode's Vgs plus a flat share (4 uA in XRS). The VVAR buffer multiplies it by
* 1 + RA/RB (1.18), and that ratio sets VVAR's slope (0.156 V from -40 to 125 C at typ; 10% more
* RA adds 2.4 mV to it and 14 mV to the level). To trim, change XRA4 and the start-up copy XRP1 by the
* same length, so the copy keeps one unit of RA. XRS then sets the level at 27 C.
XRS V1 D VSS rppd w=0.5u l=279u b=0 ; 142 kOhm, 0.57 V flat
XMND D D VSS VSS sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; W/L 40 at 4 uA, 0.1 uA per square, weak inversion, -0.86 mV/K
Cwv1 V1 VSS 2f ; wire estimate

* noise filter
* The core's noise at V1 is 0.5 uV/rtHz at 100 kHz. 2 MOhm and 22 pF put the corner at
* 3.6 kHz, so what reaches VVAR above 300 kHz is the buffer's own noise.
XRF V1 V1F VSS rppd w=0.5u l=3930u b=0 ; 2.0 MOhm
XCF1 V1F VSS cap_cmim w=70u l=70u
XCF2 V1F VSS cap_cmim w=70u l=70u
XCF3 V1F VSS cap_cmim w=70u l=70u

* filter bypass at start-up
* Until the timer runs out the buffer follows V1 itself, and a low-resistance copy of the
* feedback divider (RP1, RP3, one unit of each) charges the filter capacitor to the same level.
* Then the buffer input moves to V1F within 1 mV of V1. The divider copy's 12 uA replaces the
* sink MBU, so the buffer's offset does not change at the handover.
XMT1 TMR ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears the timer while EN is low
XCT TMR VSS cap_cmim w=48u l=48u ; 3.5 pF, handover 1.4 to 2.1 us after EN
XMI3 TN TMR VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long to limit the crowbar current on the slow ramp
XMI4 TN TMR VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long to limit the crowbar current on the slow ramp
XMI5 SUB TN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
XMI6 SUB TN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
XMI7 SU SUB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
XMI8 SU SUB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
XMS3 V1 SU IN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4 V1 SUB IN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5 V1F SUB IN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide: its resistance is in series with the buffer input
XMS6 V1F SU IN VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; under 1 kOhm, 4 nV/rtHz
XMS7 FP SU V1F VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS8 FP SUB V1F VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRP1 BO FP VSS rppd w=0.5u l=23u b=0 ; one unit of RA
XRP3 FP PB VSS rppd w=0.5u l=127.5u b=0 ; one unit of RB
XMSW PB SU VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; four times MDM for the quarter-length divider
Cwin IN VSS 2f ; wire estimate

* VVAR buffer
* Output stage dominant: the 59 pF that CA puts on BO sets the loop's pole, and RL keeps
* the gain to G1 near 10 so that G1's own pole stays well above the crossover.
XMB1 G1 IN TB VSS sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 16 uA, 1 uA per square, so the tail keeps 0.1 V at the highest input; long against flicker
XMB2 G2 FB TB VSS sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMB3 G1 G2 VDD VDD sg13_lv_pmos w=96u l=1u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u ; weak inversion at MBO's density, so G1 rests at G2
XMB4 G2 G2 VDD VDD sg13_lv_pmos w=96u l=1u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u
XRL G1 G2 VSS rppd w=1u l=100u b=0 ; 26 kOhm
XMB5 TB NB VSS VSS sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; 32 uA tail, set by the noise
XMBO BO G1 VDD VDD sg13_lv_pmos w=120u l=1u ng=30 as=24p ad=22.8p ps=140u pd=131.4u ; 19 uA at 0.16 uA per square, saturated with 0.1 V at 1.14 V
XMBS BO NB VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 4 uA sink
XMBT BO SUB SK VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBU SK NB VSS VSS sg13_lv_nmos w=12u l=2u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; 12 uA sink, off while the divider copy draws
XRA1 BO FA1 VSS rppd w=0.5u l=23u b=0
XRA2 FA1 FA2 VSS rppd w=0.5u l=23u b=0
XRA3 FA2 FA3 VSS rppd w=0.5u l=23u b=0
XRA4 FA3 FB VSS rppd w=0.5u l=23u b=0
XRB1 FB FB1 VSS rppd w=0.5u l=127.5u b=0
XRB2 FB1 FB2 VSS rppd w=0.5u l=127.5u b=0
XRB3 FB2 FB3 VSS rppd w=0.5u l=127.5u b=0
XRB4 FB3 FBS VSS rppd w=0.5u l=127.5u b=0
XMDM FBS VDD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches MSW's share of its divider
* CA and CB carry the divider's ratio above 60 kHz, so the divider's own noise stays off VVAR.
XCA1 BO FB cap_cmim w=70u l=70u
XCA2 BO FB cap_cmim w=70u l=70u
XCA3 BO FB cap_cmim w=70u l=70u
XCA4 BO FB cap_cmim w=70u l=70u
XCA5 BO FB cap_cmim w=70u l=70u
XCA6 BO FB cap_cmim w=70u l=70u
XCA7 BO FB cap_cmim w=70u l=70u
XCA8 BO FB cap_cmim w=70u l=70u
XCB1 FB VSS cap_cmim w=60u l=60u ; 10.8 pF with XCB2, 58.8 / 10.8 against RB / RA
XCB2 FB VSS cap_cmim w=60u l=60u
* output filter and decoupling
* RO and 44 pF roll the buffer's own noise off above 2.4 MHz. The feedback is taken ahead of
* RO, so the loop keeps the 59 pF through CA as its dominant pole. RO is also the 1.5 kOhm
* that VVAR shows the varactor gates.
XRO BO VVAR VSS rppd w=1u l=5.8u b=0 ; 1.5 kOhm
XCV1 VVAR VSS cap_cmim w=70u l=70u
XCV2 VVAR VSS cap_cmim w=70u l=70u
XCV3 VVAR VSS cap_cmim w=70u l=70u
XCV4 VVAR VSS cap_cmim w=70u l=70u
XCV5 VVAR VSS cap_cmim w=70u l=70u
XCV6 VVAR VSS cap_cmim w=70u l=70u
Cwg1 G1 VSS 3f ; wire estimate
Cwbo BO VSS 5f ; wire estimate
Cwvv VVAR VSS 5f ; wire estimate

* VREFQ buffer
XMQ1 H1 QREF TQ VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2 uA
XMQ2 H2 FQ TQ VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMQ3 H1 H2 VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMQ4 H2 H2 VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMQ5 TQ NB VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 4 uA tail
* An extra 8 uA of tail until the timer runs out triples VREFQ's slew, so the quiet rail's
* own start-up, which follows VREFQ, begins 0.5 us earlier.
XMQ6 TQ SU TQS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ7 TQS NB VSS VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMQO VREFQ H1 VDD VDD sg13_lv_pmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; 15 uA with the vreg replica's 10 uA
XRZQ H1 HZ VSS rppd w=1u l=8u b=0 ; 2 kOhm, zero near the output pole
XCCQ HZ VREFQ cap_cmim w=50u l=50u ; 3.75 pF Miller
XRQA VREFQ FQ VSS rppd w=0.5u l=196u b=0 ; 100 kOhm, gain of 2 with XRQB; its 5 uA also pulls VREFQ back after the start-up overshoot
XRQB FQ VSS VSS rppd w=0.5u l=196u b=0
XCQ1 VREFQ VSS cap_cmim w=70u l=70u
XCQ2 VREFQ VSS cap_cmim w=70u l=70u
Cwq VREFQ VSS 5f ; wire estimate

* start-up
* XRK pulls KICK up from EN itself; once A passes a threshold MS1 holds KICK down and MS2 is off.
XRK EN KICK VSS rppd w=0.5u l=1960u b=0 ; 1 MOhm, 1.2 uA
XMS1 KICK A VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2 PG KICK VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long so that it leaks nothing into PG once off

* enable
XMI1 ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
XMI2 ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
* The pull-ups are 1 um long because a minimum-length one leaked enough at 125 C into PG to
* move VREFQ by 2 mV over the supply range.
XMD1 PG EN VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the core off
XMD2 NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tails and sinks off
XMD4 G1 EN VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; VVAR driver off
XMD5 H1 EN VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; VREFQ driver off

.ends vref
