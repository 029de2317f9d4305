* cp: current-steering charge pump, 50 uA each way
.subckt cp VDD VSS UP UPB DN DNB VCTRL DUMP IPUMP

* PMOS reference, low-voltage cascode
* IPUMP (25 uA drawn out by the bias block) is the cascode gate. The rppd drop sets the mirror
* device's own drain at about 0.1 V below its gate stack, the least that keeps both devices
* saturated, because the up side has only 0.34 V at VCTRL 0.8 V in the slow corner.
XMP1 pref pgate VDD VDD sg13_lv_pmos w=80u l=4u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; long L against the pocket-implant DIBL, 5 um fingers in every mirror
XMP2 pgate IPUMP pref VDD sg13_lv_pmos w=120u l=3u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u ; weak inversion so that Vsd(sat) is near 4 kT/q, L=3u for cascode gain
XRP pgate IPUMP VDD rppd w=1u l=11u b=0 ; 2.9 kOhm, 73 mV at 25 uA, tracks the filter rppd with the pump current

* Up source, ratio 2
XMP3 upsource pgate VDD VDD sg13_lv_pmos w=160u l=4u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u ; twice MP1
XMP4 upout IPUMP upsource VDD sg13_lv_pmos w=240u l=3u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u ; twice MP2

* Feed to the NMOS reference, ratio 1
XMP5 feedsource pgate VDD VDD sg13_lv_pmos w=80u l=4u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; copy of MP1
XMP6 ncasc IPUMP feedsource VDD sg13_lv_pmos w=120u l=3u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u ; copy of MP2

* NMOS reference, low-voltage cascode
XRN ncasc ngate VSS rppd w=1u l=10u b=0 ; 2.6 kOhm, 66 mV at 25 uA
XMN2 ngate ncasc nref VSS sg13_lv_nmos w=60u l=3u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; weak inversion, L=3u for cascode gain
XMN1 nref ngate VSS VSS sg13_lv_nmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; moderate inversion, so Vgs stays near 0.33 V cold and the reference cascode keeps its Vds

* Down sink, ratio 2
XMN3 downsource ngate VSS VSS sg13_lv_nmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; twice MN1
XMN4 downout ncasc downsource VSS sg13_lv_nmos w=120u l=3u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u ; twice MN2

* Switch drivers
* Each switch gate has its own inverter, fed from the opposite phase, so the four PFD outputs see
* equal loads and the VCTRL switches get sharp edges. Driven straight from the PFD, the down switch
* hung on the slow single-inversion DN edge and the pump gave +0.9 to +3.2 fC a cycle.
* The PMOS pair's drivers pull down harder and the NMOS pair's pull up harder, so each pair
* makes before it breaks and its common node barely moves.
XMNgu gu UP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fast fall turns MSU on
XMPgu gu UP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; trimmed for zero net charge, 0.3 um moves it by about 0.1 fC
XMNgub gub UPB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as gu
XMPgub gub UPB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; slow rise, MSUD turns off after MSU is on
XMNgd gd DNB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; trimmed for zero net charge with gu
XMPgd gd DNB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; fast rise turns MSD on
XMNgdb gdb DN VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; slow fall, MSDD turns off after MSD is on
XMPgdb gdb DN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; same as gd
Cwgu gu VSS 0.5f ; wire estimate
Cwgub gub VSS 0.5f ; wire estimate
Cwgd gd VSS 0.5f ; wire estimate
Cwgdb gdb VSS 0.5f ; wire estimate

* Steering switches
* The up pair and the down pair see the same drain voltage because the buffer holds DUMP at VCTRL.
XMSU PUMPOUT gu upout VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 50 mV drop at VCTRL 0.8 V slow
XMSUD DUMP gub upout VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; same as MSU
XMSD PUMPOUT gd downout VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 40 mV drop at VCTRL 0.4 V slow
XMSDD DUMP gdb downout VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; same as MSD

* output filter
* The varactors draw their charge from VCTRL at twice the tank frequency, about 57 mV peak to peak.
* Its phase at the switches' edges moved the net charge by up to 0.6 fC a cycle, which the loop took
* out as a static offset of 18 ps at the PFD's pins, so the switches see VCTRL through a low-pass.
XRO PUMPOUT VCTRL VSS rppd w=1u l=3.85u b=0 ; 1.0 kOhm, 50 mV drop at the full 50 uA
XCO PUMPOUT VSS cap_cmim w=11.5u l=11.5u ; 0.2 pF, pole near 800 MHz, cuts that charge to about 0.1 fC

.ends cp
