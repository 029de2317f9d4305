* bias: beta multiplier with a Vgs/R share, current sinks and preset ladder
.subckt bias VDD VSS EN IPUMP IVCO IAMP IREG VMID VLO VHI

* Core
* MF copies the MN1 gate voltage across RV, and its current joins the beta-multiplier current
* in MP2, so every output carries delta-Vgs/RB plus Vgs/RV. The two shares are about equal at
* typical, which holds the output current times any rppd within 5% over corners.
XMP1 nfold pgate VDD VDD sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; gm/ID about 14 at 25 uA from the table, Vsg near 0.47 V leaves MN1 and MF their headroom at 1.14 V
XMP2 pgate pgate VDD VDD sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; matched to MP1
XMN1 nfold ngate VSS VSS sg13_lv_nmos w=27.5u l=1u ng=11 as=5.6p ad=5.6p ps=34.48u pd=34.48u ; weak inversion, gm/ID about 18 at 24 uA from the table
XMN2 pgate ngate ndeg VSS sg13_lv_nmos w=200u l=1u ng=80 as=38.75p ad=38p ps=236u pd=230.4u ; 8 times the width of MN1 at half its current, delta-Vgs 80 to 120 mV
XMF pgate nfold ngate VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; follower, 8 to 15 uA into RV
XRB ndeg VSS VSS rppd w=1u l=31u b=0 ; 8.1 kOhm
XRV ngate VSS VSS rppd w=1u l=93u b=0 ; 24 kOhm

* The loop through MN1 and MF has two poles near 30 MHz (MN2 loads ngate), so CF makes nfold
* dominant. With 0.6 pF an ngate step overshoots by 30% at fast, with 4.5 pF not at all.
XCF nfold VSS cap_cmim w=55u l=55u ; 4.5 pF

* Start-up
* RS pulls kick up from EN itself, so the start-up draws nothing and cannot fight the
* shutdown pulls while EN is low.
XRS EN kick VSS rppd w=0.5u l=460u b=0 ; 234 kOhm, 5 uA
XMS1 kick ngate VSS VSS sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; sinks about 20 uA at the running ngate, so kick falls below 20 mV
XMS2 pgate kick VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long so that it leaks nothing into pgate once off

* Enable
XMI1 enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
XMI2 enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
XMD1 pgate EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the PMOS mirror off
XMD2 nfold enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears CF, then RV discharges ngate

* Output sinks
* The sinks hang on their own diode at L=4u because the pocket implants leave even L=1u
* devices with 20% less current at 0.3 V than at 0.7 V.
XMP3 sink pgate VDD VDD sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; copy of MP1
XMN3 sink sink VSS VSS sg13_lv_nmos w=10u l=4u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u ; 2.5 uA/um, Vgs 0.42 to 0.49 V, so 0.3 V keeps the sinks saturated
XMD3 sink enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sinks off with EN low
XMO1 IPUMP sink VSS VSS sg13_lv_nmos w=10u l=4u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u ; 25 uA, copy of MN3
XMO2 IVCO sink VSS VSS sg13_lv_nmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; 50 uA, 10 fingers
XMO3 IAMP sink VSS VSS sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 20 uA, 4 fingers
XMO4 IREG sink VSS VSS sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 20 uA, 4 fingers

* Preset ladder
* Eight equal 7.5 kOhm segments give VLO, VMID and VHI at 3/8, 4/8 and 5/8 of VDD. The two
* switches have about the same on-resistance, so VMID stays at VDD/2 within 1 mV.
XML1 top enb VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; about 200 Ohm, matched to ML2
XR1 top tap1 VSS rppd w=1u l=28.9u b=0
XR2 tap1 tap2 VSS rppd w=1u l=28.9u b=0
XR3 tap2 VHI VSS rppd w=1u l=28.9u b=0
XR4 VHI VMID VSS rppd w=1u l=28.9u b=0
XR5 VMID VLO VSS rppd w=1u l=28.9u b=0
XR6 VLO tap3 VSS rppd w=1u l=28.9u b=0
XR7 tap3 tap4 VSS rppd w=1u l=28.9u b=0
XR8 tap4 bottom VSS rppd w=1u l=28.9u b=0
XML2 bottom EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 200 Ohm, 4 mV at 20 uA

.ends bias
