* tspc block: CK2 high fraction and division at the fastest and slowest band ends
.include header.spice
.include cells.spice

* supplies and bias
.param vddq = {vdd < 1.17 ? 0.98 : 1.0}
VDD VDD 0 {vdd}
VQ VDDQ 0 {vddq}
IB IVCO 0 50u

* band 0 at 0.8 V first, then band 15 at 0.4 V
VC VCTRL 0 0.8
VB0 B0 0 0
VB1 B1 0 0
VB2 B2 0 0
VB3 B3 0 0

* oscillator, divider and the splitter's load
XL LP LN 0 coil
XV VDD VDDQ 0 LP LN VCTRL B0 B1 B2 B3 IVCO CKV vco
XT VDDQ 0 CKV CK2 tspc
XS VDDQ 0 CK2 CLKN CLKP splitter

.ic v(LP)=0.85 v(LN)=0.05

.control
let vdd0 = @vdd[dc]
foreach code 0 15
  if $code = 15
    alter vb0 dc = $&vdd0
    alter vb1 dc = $&vdd0
    alter vb2 dc = $&vdd0
    alter vb3 dc = $&vdd0
    alter vc dc = 0.4
  end
  tran 8.33p 40n 0 8.33p
  let level = @vq[dc] / 2

  * 10 CK2 periods against 20 CKV periods, and the first whole CK2 period after 28 ns
  meas tran tck2 trig v(ck2) val=$&level td=28n rise=1 targ v(ck2) val=$&level td=28n rise=11
  meas tran tckv trig v(ckv) val=$&level td=28n rise=1 targ v(ckv) val=$&level td=28n rise=21
  meas tran tup when v(ck2)=$&level td=28n rise=1
  meas tran tdown when v(ck2)=$&level td=$&tup fall=1
  meas tran tnext when v(ck2)=$&level td=$&tup rise=1
  let thigh = tdown - tup
  let tper = tnext - tup
  let ratio = 2 * tck2 / tckv
  let duty = 100 * thigh / tper
  echo "tspc.b{$code}_division = $&ratio"
  echo "tspc.b{$code}_ck2_duty_pct = $&duty"
  destroy all
end
.endc
.end
