* TSPC divide-by-2 on the quiet rail
.subckt tspc VDDQ VSS CKV CK2

* input latch, D taken from QB
XM1 N1 QB VDDQ VDDQ sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2:1 over XM3, X follows QB within the clock's low phase at 2.65 GHz
XM2 X CKV N1 VDDQ sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XM1
XM3 X QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ single NMOS, half the stacked PMOS width

* precharge stage
XM4 Y CKV VDDQ VDDQ sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ at 2 um Y reached only 0.5 V in the short low phase at slow
XM5 Y X N2 VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ stacked pull-down, 3 um for skew_sf
XM6 N2 CKV VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ as XM5

* output stage
XM7 QB Y VDDQ VDDQ sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ single PMOS against the 3 um stack
XM8 QB CKV N3 VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ stacked pull-down, 3 um for skew_sf
XM9 N3 Y VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ as XM8

* output buffer
XM10 CK2 QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 15 fF load (splitter and wire) at under 40 ps edges
XM11 CK2 QB VDDQ VDDQ sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2:1 for equal edges

* wire estimates
CwX X VSS 1f
CwY Y VSS 1f
CwQB QB VSS 1f
.ends tspc
