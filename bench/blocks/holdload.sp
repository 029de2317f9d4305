* holdload bench: C1 charged through vsel and the hold switches from EN, and the quiet rail beside a copy without that load
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 10n 0 10.1n {vdd})

* bias and quiet rail with the hold path on VMID, HOLD tied to EN
Xbias vdd 0 en ipump ivco iamp ireg vmid vlo vhi bias
Rpump ipump vdd 10k
Ramplifier iamp vdd 10k
Rvco ivco vdd 10k
Xvreg vdd 0 ireg vddq vreg
Rchain vddq chain 175
Xchain chain en 0 0 sg13_lv_nmos w=100u l=0.13u ng=20
Rrest vddq 0 1meg
Xvsel vdd 0 vmid vlo vhi 0 0 vset vsel
Xlpf vdd 0 vctrl vset en lpf
.ic v(vctrl)=0 v(xlpf.c1top)=0

* the same without the hold path
Xbias2 vdd 0 en ipump2 ivco2 iamp2 ireg2 vmid2 vlo2 vhi2 bias
Rpump2 ipump2 vdd 10k
Ramplifier2 iamp2 vdd 10k
Rvco2 ivco2 vdd 10k
Xvreg2 vdd 0 ireg2 vddq2 vreg
Rchain2 vddq2 chain2 175
Xchain2 chain2 en 0 0 sg13_lv_nmos w=100u l=0.13u ng=20
Rrest2 vddq2 0 1meg
.options rshunt=1e10 method=trap

.control
set noaskquit
tran 5n 12u 0 5n
let gap = abs(v(vddq) - v(vddq2))
meas tran vddq_gap max gap from=0.1u to=12u
meas tran vmid_end find v(vmid) at=3.07u
meas tran vmid_free find v(vmid2) at=3.07u
meas tran c1_end find v(xlpf.c1top) at=3.07u
let level = (1 - exp(-1)) * vmid_free
meas tran c1_tau when v(xlpf.c1top)=$&level rise=1
let tau_ns = (c1_tau - 10n) * 1e9
let vddq_gap_uv = vddq_gap * 1e6
echo "holdload.vddq_gap_uv = $&vddq_gap_uv"
echo "holdload.vmid_v = $&vmid_end"
echo "holdload.vmid_free_v = $&vmid_free"
echo "holdload.c1_at_wait_end_v = $&c1_end"
echo "holdload.c1_tau_ns = $&tau_ns"
.endc
.end
