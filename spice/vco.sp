* complementary LC oscillator with a 16-band bank

* tail source
* The bias's white noise reaches IVCO unfiltered, and the 1:40 mirror multiplies it into the
* tail current, which moves the tank by about -44 MHz/mA. A low-pass between the reference and
* the tail's gate cuts it from about 0.7 MHz up, below the loop's bandwidth, so it is cut wherever
* the loop no longer takes the oscillator's noise out. The resistor carries no DC but the tail's
* gate leakage. The gate keeps its ripple at twice the tank frequency (about 24 mV, through the
* tail device's gate-drain capacitance), because the tail current's second harmonic sets the
* tank's frequency: with the capacitors straight on the gate the ripple fell to 1 mV and the tank
* ran 1.5 to 2.4 MHz faster, which moved every band's landing. Its own subcircuit, so that the
* start-up bench can run the tail with the bias alone.
.subckt vcotail VDD VSS IVCO TAIL
XMD IVCO IVCO VDD VDD sg13_lv_pmos w=10u l=0.26u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ 1:40 reference for the tail, same 5 um fingers
XRT IVCO TGATE VSS rppd w=1u l=39u b=0  $ 10 kOhm, with the 22 pF a corner near 0.7 MHz; more would add its own thermal noise, more capacitance start-up time
XRC TGATE TCAP VSS rppd w=2u l=2.54u b=0  $ about 330 Ohm, well above the tail device's own gate impedance at 4.8 GHz, so the ripple stays; above 22 MHz the filter holds at 3%
XCT1 TCAP VDD cap_cmim w=70u l=70u  $ 7.4 pF; to VDD, so that Vsg holds when the supply moves
XCT2 TCAP VDD cap_cmim w=70u l=70u  $ as XCT1
XCT3 TCAP VDD cap_cmim w=70u l=70u  $ as XCT1
XMT TAIL TGATE VDD VDD sg13_lv_pmos w=400u l=0.26u ng=80 as=77.5p ad=76p ps=441u pd=430.4u  $ 2 mA, L 0.26 for gm/gds near 45 (table) against pushing, still 0.2 V of Vds at slow
.ends vcotail

.subckt vco VDD VDDQ VSS LP LN VCTRL B0 B1 B2 B3 IVCO CKV

XTAIL VDD VSS IVCO TAIL vcotail  $ mirror and its low-pass

* cross-coupled pairs
XMP1 LP LN TAIL VDD sg13_lv_pmos w=128u l=0.13u ng=64 as=24.92p ad=24.32p ps=156.9u pd=152.3u  $ 8 uA/um at 1 mA, gm/ID 11 (table), wide to keep Vsg low for tail headroom
XMP2 LN LP TAIL VDD sg13_lv_pmos w=128u l=0.13u ng=64 as=24.92p ad=24.32p ps=156.9u pd=152.3u  $ as XMP1
XMN1 LP LN VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u  $ 12 uA/um at 1 mA, gm/ID 12 (table), sets the tank common mode near 0.43 V
XMN2 LN LP VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u  $ as XMN1

* varactors
* The varactor gates are AC-coupled and biased from VDDQ, so the steep part of the C-V lands inside
* the 0.40 to 0.80 V window. With the gate on the tank (0.43 V) the window only saw the depleted tail
* of the curve and each band tuned 5 to 12 MHz.
* The gate resistors go straight to VDDQ, whose 118 pF does not move when the tank swing pushes
* rectified charge out of the gates. A filtered tap there (52 kOhm, 0.94 pF) was pulled down by that
* charge and took hundreds of ns to recover, so the tank drifted by 0.3% after start-up.
XCV1 LP VGP cap_cmim w=35u l=35u  $ 1.84 pF, 2.4 times the varactor's largest capacitance so most of the swing reaches the gate
XCV2 LN VGN cap_cmim w=35u l=35u  $ as XCV1
XRV1 VGP VDDQ VSS rppd w=1u l=15.5u b=0  $ 4.0 kOhm, Rg(Cc + Cvar) of about 9 ns, so a VCTRL step reaches the varactor within 2 degrees at 1.2 MHz; adds about 3% to the tank loss
XRV2 VGN VDDQ VSS rppd w=1u l=15.5u b=0  $ as XRV1
* Plain PSP (rfmode=0) on the varactors: the rf model's NQS nodes cut the whole loop's
* time step to 2.3 ps and cost 30% of its run time, for 1% of frequency.
XMV3 VCTRL VGP VCTRL VSS sg13_lv_nmos w=84u l=0.5u ng=42 rfmode=0 as=16.64p ad=15.96p ps=104.4u pd=99.96u  $ 150 MHz/V over the window (195 at 110 um), L 0.5 for a better Cmax/Cmin than 0.13 or 0.2
XMV4 VCTRL VGN VCTRL VSS sg13_lv_nmos w=84u l=0.5u ng=42 rfmode=0 as=16.64p ad=15.96p ps=104.4u pd=99.96u  $ as XMV3

* fixed capacitance
XCF LP LN cap_cmim w=26.35u l=26.35u  $ 1.05 pF across the tank, centres band 7 on 2.40 GHz at typical

* band bank
* Each bit is a capacitor pair around one switch. Off switches are held at mid-supply (VBANK) through
* the bit's own inverter and rppd. The tank swing rides on that level, so the drains stay well under
* the kit's 1.6 V limit and the trough still keeps their junctions reverse-biased and the gates off.
XRBT VDD VBANK VSS rppd w=0.5u l=88u b=0  $ 46 kOhm, divider of 11 uA
XRBB VBANK VSS VSS rppd w=0.5u l=112u b=0  $ 58 kOhm, VBANK 56% of VDD because the off branches pull it down by 40 mV
XCBK VBANK VSS cap_cmim w=26u l=26u  $ 1 pF, holds VBANK against the common-mode current of the off branches
XCB0P LP SP0 cap_cmim w=6.55u l=6.55u  $ 65 fF, one LSB of about 22 MHz
XCB0N LN SN0 cap_cmim w=6.55u l=6.55u  $ as XCB0P
XMS0 SP0 B0 SN0 VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u  $ switch scaled with its capacitor, branch Q near 30
XRS0P SP0 BN0 VSS rppd w=0.5u l=50u b=0  $ 26 kOhm off-state bias
XRS0N SN0 BN0 VSS rppd w=0.5u l=50u b=0  $ as XRS0P
XMI0N BN0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ bias only, no speed needed
XMI0P BN0 B0 VBANK VBANK sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bias only, in its own well on VBANK so Vsg is the full 0.6 V
XCB1P LP SP1 cap_cmim w=9.26u l=9.26u  $ 2 LSB
XCB1N LN SN1 cap_cmim w=9.26u l=9.26u  $ as XCB1P
XMS1 SP1 B1 SN1 VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u  $ 2 LSB switch
XRS1P SP1 BN1 VSS rppd w=0.5u l=50u b=0
XRS1N SN1 BN1 VSS rppd w=0.5u l=50u b=0
XMI1N BN1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ bias only
XMI1P BN1 B1 VBANK VBANK sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bias only
XCB2P LP SP2 cap_cmim w=13.1u l=13.1u  $ 4 LSB
XCB2N LN SN2 cap_cmim w=13.1u l=13.1u  $ as XCB2P
XMS2 SP2 B2 SN2 VSS sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u  $ 4 LSB switch
XRS2P SP2 BN2 VSS rppd w=0.5u l=50u b=0
XRS2N SN2 BN2 VSS rppd w=0.5u l=50u b=0
XMI2N BN2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ bias only
XMI2P BN2 B2 VBANK VBANK sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bias only
XCB3P LP SP3 cap_cmim w=18.53u l=18.53u  $ 8 LSB
XCB3N LN SN3 cap_cmim w=18.53u l=18.53u  $ as XCB3P
XMS3 SP3 B3 SN3 VSS sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u  $ 8 LSB switch
XRS3P SP3 BN3 VSS rppd w=0.5u l=50u b=0
XRS3N SN3 BN3 VSS rppd w=0.5u l=50u b=0
XMI3N BN3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ bias only
XMI3P BN3 B3 VBANK VBANK sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bias only

* tank buffers
XMBPN CKV LP VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u  $ drives the TSPC clock gates (about 14 fF), 4.5 um so CKV reaches ground at slow and -40 C, where the tank swings only 0.12 to 0.78 V
XMBPP CKV LP VDDQ VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 4:3 keeps the clock's low phase long enough for the TSPC precharge at slow
XMBNN DUMMY LN VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u  $ matches XMBPN
XMBNP DUMMY LN VDDQ VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches XMBPP

* dummy load
XMLN VSS DUMMY VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=14.36u pd=7.76u  $ gate area of the TSPC's clocked NMOS (XM6, XM8, XM12)
XMLP VDDQ DUMMY VDDQ VDDQ sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ gate area of the TSPC's clocked PMOS (XM2, XM4, XM13, XM15)

* wire estimates
CwLP LP VSS 10f
CwLN LN VSS 10f
CwCKV CKV VSS 2f
CwDUMMY DUMMY VSS 2f
.ends vco
