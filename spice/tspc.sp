* TSPC divide-by-2 on the quiet rail, retimed on the falling clock edge
.subckt tspc VDDQ VSS CKV CK2

* input latch, D taken from QB
XM1 N1 QB VDDQ VDDQ sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2:1 over XM3, X follows QB within the clock's low phase at 2.65 GHz
XM2 X CKV N1 VDDQ sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XM1
XM3 X QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ single NMOS, half the stacked PMOS width

* precharge stage
XM4 Y CKV VDDQ VDDQ sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ at 2 um Y reached only 0.5 V in the short low phase at slow
XM5 Y X N2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ stacked pull-down, 3 um for skew_sf
XM6 N2 CKV VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ as XM5

* state stage
* QB falls one stage after the clock's rising edge and rises two stages after it (through Y),
* so QB itself is high for only 37 to 30% of its period. It settles inside the clock's high
* phase and is only read through the retiming stage below.
XM7 QB Y VDDQ VDDQ sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 4 um so QB has risen before the clock falls at 2.52 GHz at slow
XM8 QB CKV N3 VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ stacked pull-down, 3 um for skew_sf
XM9 N3 Y VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ as XM8

* inverted clock for the retiming stage
XM12 CKB CKV VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ about 3 fF of load, edges near 20 ps
XM13 CKB CKV VDDQ VDDQ sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2:1 for equal edges

* retiming stage, a clocked inverter open while CKV is low
* Both edges of Z follow the clock's falling edge by one stage, so CK2 is high for 50% of its
* period without depending on the stage count inside the divider. The pull-down waits for CKB,
* one inverter later than CKV, and its slightly wider NMOS makes up that delay.
XM14 N4 QB VDDQ VDDQ sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ data at the rail, clock at Z, so Z moves on the clock edge
XM15 Z CKV N4 VDDQ sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XM14
XM16 Z CKB N5 VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u  $ 1.1 um centres CK2 at 49.2 to 52.0% over the corners and bands, 1.0 and 1.2 um moved it by 2%
XM17 N5 QB VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u  $ as XM16

* output buffer
XM10 CK2 Z VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 15 fF load (splitter and wire) at under 40 ps edges
XM11 CK2 Z VDDQ VDDQ sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2:1 for equal edges

* wire estimates
CwX X VSS 1f
CwY Y VSS 1f
CwQB QB VSS 1f
CwCKB CKB VSS 1f
CwZ Z VSS 1f
.ends tspc
