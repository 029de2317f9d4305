* vsel: each code's preset against the ladder, and the filter settling through it in hold
.include header.spice
.include cells.spice

VDD vdd 0 {vdd}
Xbias vdd 0 vdd ipump ivco iamp ireg vmid vlo vhi bias
XLR ireg ireg vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* codes 00, 01, 10, each holding a filter from 0.30 V
Xmid vdd 0 vmid vlo vhi 0 0 set_mid vsel
Xlo vdd 0 vmid vlo vhi vdd 0 set_lo vsel
Xhi vdd 0 vmid vlo vhi 0 vdd set_hi vsel
Xnone vdd 0 vmid vlo vhi vdd vdd set_none vsel
Xfmid vdd 0 vc_mid set_mid vdd 0 lpf
Xflo vdd 0 vc_lo set_lo vdd 0 lpf
Xfhi vdd 0 vc_hi set_hi vdd 0 lpf
.ic v(vc_mid)=0.3 v(vc_lo)=0.3 v(vc_hi)=0.3 v(xfmid.c1top)=0.3 v(xflo.c1top)=0.3 v(xfhi.c1top)=0.3

.tran 1n 4u
.control
run
meas tran vmid_v find v(vmid) at=4u
meas tran vlo_v find v(vlo) at=4u
meas tran vhi_v find v(vhi) at=4u
meas tran set_mid_v find v(set_mid) at=4u
meas tran set_lo_v find v(set_lo) at=4u
meas tran set_hi_v find v(set_hi) at=4u
meas tran c1_mid_v find v(xfmid.c1top) at=4u
meas tran c1_lo_v find v(xflo.c1top) at=4u
meas tran c1_hi_v find v(xfhi.c1top) at=4u
meas tran vctrl_hi_at_160n find v(vc_hi) at=0.16u
meas tran c1_hi_at_2u find v(xfhi.c1top) at=2u
.endc
.end
