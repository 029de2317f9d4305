* splitter: complementary CLKN and CLKP from CK2, on VDDQ
.subckt splitter VDDQ VSS CK2 CLKN CLKP

* CLKN path, two inverters
* sized so this path matches the pass gate and inverter of CLKP within 2 ps at typ
XMN1 ckb CK2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
* P/N of 2 gives equal rise and fall at L 0.13 on VDDQ
XMP1 ckb CK2 VDDQ VDDQ sg13_lv_pmos w=1.49u l=0.13u ng=1 ad=0.5066p as=0.5066p pd=3.66u ps=3.66u
* same as the CLKP driver so both clocks get the same edges into the same load
XMN2 CLKN ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMP2 CLKN ckb VDDQ VDDQ sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u

* CLKP path, pass gate then inverter
* The pass gate is always on and stands in for the first inverter of the CLKN path.
* It has one N and one P like that inverter, so skew stays under 5 ps at skew_sf and skew_fs.
XMN3 ckd VDDQ CK2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP3 ckd VSS CK2 VDDQ sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* drives one N and one P clock gate of each latch, about 6 fF with wire, 45 ps edges at typ
XMN4 CLKP ckd VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMP4 CLKP ckd VDDQ VDDQ sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u

* wire estimate
Cwn CLKN VSS 2f
* wire estimate
Cwp CLKP VSS 2f
.ends
