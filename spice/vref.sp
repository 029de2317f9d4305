* vref: bandgap reference for the quiet rail and the varactor gate bias
.subckt vref VDD VSS EN VREFQ VVAR

* core mirror
XMP1 A PG VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 4 uA, long for matching and output resistance
XMP2 B PG VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matched to MP1
XMP3 QREF PG VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; copy into RQ
XMP4 V1 PG VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; copy into the varactor diode stack
XMP5 NB PG VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; copy for the tails
XCC PG VDD cap_cmim w=30u l=30u ; dominant pole of the core loop, and PG follows VDD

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
XR2 B E2 VSS rppd w=1u l=147u b=0 ; 36 kOhm, PTAT share 1.5 uA
XR1A A VSS VSS rppd w=0.5u l=530u b=0 ; 270 kOhm, Vbe share 2.5 uA
XR1B B VSS VSS rppd w=0.5u l=530u b=0 ; as XR1A

* core amplifier
XMA1 AD B TC VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA2 PG A TC VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA3 AD AD VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror's density so that AD sits at PG
XMA4 PG AD VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA5 TC NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA tail

* tail bias
XMNB NB NB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* quiet-rail level
XRQ QREF VSS VSS rppd w=0.5u l=249u b=0 ; 125 kOhm, 0.5 V

* varactor bias stack
XRS V1 D VSS rppd w=0.5u l=284u b=0 ; 148 kOhm
XMND D D VSS VSS sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; W/L 40 at 4 uA, 0.1 uA per square, weak inversion
XRF V1 V1F VSS rppd w=0.5u l=196u b=0
XCF V1F VSS cap_cmim w=35u l=35u

* VVAR buffer
XMB1 G1 V1F TB VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMB2 G2 FB TB VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMB3 G1 G2 VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMB4 G2 G2 VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMB5 TB NB VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 8 uA tail
XMBO VVAR G1 VDD VDD sg13_lv_pmos w=72u l=1u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u ; 9 times MB4 at the same density
XRZ G1 GZ VSS rppd w=1u l=4u b=0
XCC1 GZ VVAR cap_cmim w=75u l=75u
XRA VVAR FB VSS rppd w=1u l=13.6u b=0
XRB FB VSS VSS rppd w=1u l=75.5u b=0
XCV1 VVAR VSS cap_cmim w=70u l=70u
XCV2 VVAR VSS cap_cmim w=70u l=70u
XCV3 VVAR VSS cap_cmim w=70u l=70u
XCV4 VVAR VSS cap_cmim w=70u l=70u
XCV5 VVAR VSS cap_cmim w=70u l=70u
XCV6 VVAR VSS cap_cmim w=70u l=70u

* VREFQ buffer
XMQ1 H1 QREF TQ VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMQ2 H2 FQ TQ VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMQ3 H1 H2 VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMQ4 H2 H2 VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMQ5 TQ NB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 uA tail
XMQO VREFQ H1 VDD VDD sg13_lv_pmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XRZQ H1 HZ VSS rppd w=1u l=8u b=0
XCCQ HZ VREFQ cap_cmim w=50u l=50u
XRQA VREFQ FQ VSS rppd w=0.5u l=196u b=0
XRQB FQ VSS VSS rppd w=0.5u l=196u b=0
XCQ1 VREFQ VSS cap_cmim w=70u l=70u
XCQ2 VREFQ VSS cap_cmim w=70u l=70u

* start-up
XRK EN KICK VSS rppd w=0.5u l=460u b=0 ; 234 kOhm
XMS1 KICK A VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2 PG KICK VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* enable
XMI1 ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2 ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1 PG EN VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends vref
