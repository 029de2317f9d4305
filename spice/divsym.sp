* divsym: symmetric master-slave divide-by-2 on VDDQ
* Latch after "A CMOS divide-by-2 frequency divider with high stability of the output duty cycle", Section II.C
.subckt divsym VDDQ VSS CLKN CLKP Q QB

* master, transparent while CK2 is low
* The slave opens on CK2 rising and the master on CK2 falling, so Q moves only on rising
* edges and the CK2 duty drops out. Each latch writes its store from one side through a
* clocked inverter to stay at 8 devices, and the other side follows through the store.
* data device at the rail and clock device at the output, so the output moves on the clock edge
* L 0.16 sits on the flat top of the NMOS current against L, so L spread hardly moves it (rule A2).
* The stacks are 2.25 times the first cut. The master drives the slave's data gates, which grew
* by 1.5 against mismatch, and at slow and -40 C one sample in ten wrote MX too late when only the
* slave had grown.
XMNm1 mn QB VSS VSS sg13_lv_nmos w=2.7u l=0.16u ng=1 ad=0.918p as=0.918p pd=6.08u ps=6.08u
XMNm2 mx CLKP mn VSS sg13_lv_nmos w=2.7u l=0.16u ng=1 ad=0.918p as=0.918p pd=6.08u ps=6.08u
* PMOS kept at L 0.13, where its strength against the NMOS varies least over corners (7%)
* 7.4 um sets the stack's delay equal to the NMOS stack's at typ on the regulated rail (rule A4)
XMPm1 mp QB VDDQ VDDQ sg13_lv_pmos w=7.4u l=0.13u ng=1 ad=2.516p as=2.516p pd=15.48u ps=15.48u
XMPm2 mx CLKN mp VDDQ sg13_lv_pmos w=7.4u l=0.13u ng=1 ad=2.516p as=2.516p pd=15.48u ps=15.48u
* store forward inverter, P/N 2 for equal edges
XMNm3 mxb mx VSS VSS sg13_lv_nmos w=0.8u l=0.16u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMPm3 mxb mx VDDQ VDDQ sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
* store keeper, long and weak so the clocked stack overrides it
* The PMOS is 4 times wider to give the same current as the NMOS at L 0.5, so both write
* directions see the same fight.
XMNm4 mx mxb VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPm4 mx mxb VDDQ VDDQ sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* slave, transparent while CK2 is high
* Its stacks are 1.5 times the first cut, because the slave's clock devices set a fifth of
* the duty spread under mismatch at slow and -40 C. The PMOS take 7.6 um to centre the duty
* between slow at -40 C and at 125 C, which read 1.3% apart (8.5 um read 52.05% at 125 C
* at mean plus three sigma).
XMNs1 sn mx VSS VSS sg13_lv_nmos w=2.7u l=0.16u ng=1 ad=0.918p as=0.918p pd=6.08u ps=6.08u
XMNs2 Q CLKN sn VSS sg13_lv_nmos w=2.7u l=0.16u ng=1 ad=0.918p as=0.918p pd=6.08u ps=6.08u
XMPs1 sp mx VDDQ VDDQ sg13_lv_pmos w=7.6u l=0.13u ng=1 ad=2.584p as=2.584p pd=15.88u ps=15.88u
XMPs2 Q CLKP sp VDDQ sg13_lv_pmos w=7.6u l=0.13u ng=1 ad=2.584p as=2.584p pd=15.88u ps=15.88u
XMNs3 QB Q VSS VSS sg13_lv_nmos w=1.2u l=0.16u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPs3 QB Q VDDQ VDDQ sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMNs4 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPs4 Q QB VDDQ VDDQ sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends
