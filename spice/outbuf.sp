* outbuf: tapered inverter chain from Q to the 1 pF clock-tree load
.subckt outbuf VDD VDDQ VSS IN OUT

* stage 1, VDDQ
* Three times the first cut, because its threshold mismatch on the slow Q edge set the
* largest share of the duty spread (a sixth of it at slow and -40 C even at twice the first cut).
XMN1 o1 IN VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u
* P/N 2 for equal rise and fall on VDDQ
XMP1 o1 IN VDDQ VDDQ sg13_lv_pmos w=7.2u l=0.13u ng=1 ad=2.448p as=2.448p pd=15.08u ps=15.08u

* stage 2, VDDQ, fan-out 2, widened with stage 1 for matching
XMN2 o2 o1 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.36u
XMP2 o2 o1 VDDQ VDDQ sg13_lv_pmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u

* stage 3, VDDQ, fan-out 3
XMN3 o3 o2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
* P/N 1.8 because on the regulated rail (1.08 V at typ) the fall of o3 into the last
* stage's 250 um of gate was the slower edge, and it sets the duty centre
XMP3 o3 o2 VDDQ VDDQ sg13_lv_pmos w=44u l=0.13u ng=16 ad=8.36p as=9.185p pd=50.08u ps=56.18u

* last stage, VDD, into 1 pF
* Its input swings only to VDDQ, so the NMOS gets 1.0 V of drive while the PMOS gets VDD and
* starts conducting early on a falling input. P/N near 1 equalises the two delays.
* 126 um keeps the 20-80% fall under 80 ps at slow.
XMN4 OUT o3 VSS VSS sg13_lv_nmos w=126u l=0.13u ng=42 ad=23.94p as=24.84p pd=142u ps=148.6u
* 128 um keeps the slow rise under 80 ps, and leaks at most 41 nA/um with VDDQ on its gate (fast)
XMP4 OUT o3 VDD VDD sg13_lv_pmos w=128u l=0.13u ng=40 ad=24.32p as=25.28p pd=143.2u ps=150.2u
.ends
