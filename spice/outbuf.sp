* outbuf: tapered inverter chain from Q to the 1 pF clock-tree load
.subckt outbuf VDD VDDQ VSS IN OUT

* stage 1, VDDQ
* 3.6 um of gate on Q roughly matches what QB carries (keeper, master data gates, a kit inv_1)
XMN1 o1 IN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
* P/N 2 for equal rise and fall on VDDQ
XMP1 o1 IN VDDQ VDDQ sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u

* stage 2, VDDQ, fan-out 4
XMN2 o2 o1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMP2 o2 o1 VDDQ VDDQ sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u

* stage 3, VDDQ, fan-out 4
XMN3 o3 o2 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u
* P/N 2.2 because its rising edge into the last stage's 250 um of gate was the slower one
XMP3 o3 o2 VDDQ VDDQ sg13_lv_pmos w=44u l=0.13u ng=16 ad=8.36p as=9.185p pd=50.08u ps=56.18u

* last stage, VDD, into 1 pF
* Its input swings only to VDDQ, so the NMOS gets 1.0 V of drive while the PMOS gets VDD and
* starts conducting early on a falling input. P/N near 1 equalises the two delays.
* 126 um keeps the 20-80% fall under 80 ps at slow.
XMN4 OUT o3 VSS VSS sg13_lv_nmos w=126u l=0.13u ng=42 ad=23.94p as=24.84p pd=142u ps=148.6u
* 128 um keeps the slow rise under 80 ps, and leaks at most 41 nA/um with VDDQ on its gate (fast)
XMP4 OUT o3 VDD VDD sg13_lv_pmos w=128u l=0.13u ng=40 ad=24.32p as=25.28p pd=143.2u ps=150.2u
.ends
