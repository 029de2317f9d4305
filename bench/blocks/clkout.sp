* clkout core-clock chain: splitter, divsym and outbuf at 1.2 GHz into 1 pF
.include header.spice
.include cells.spice

* quiet rail is 0.98 V at the low-supply corners, 1.0 V otherwise
.param vddq={vdd < 1.17 ? 0.98 : 1.0}
.param tck2=833.333p
.param duty2=0.45

* supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vdrv vdrv 0 {vddq}
Vdiv vdiv 0 {vdd}

* CK2 with 45% duty through a kit buffer, standing in for the TSPC output
Vck ckin 0 pulse(0 {vddq} 200p 30p 30p {duty2*tck2 - 30p} {tck2})
Xbuf ck2 ckin vdrv 0 sg13g2_buf_2

* chain under test
Xsplit vddq 0 ck2 clkn clkp splitter
Xdiv vddq 0 clkn clkp q qb divsym
Xout vdd vddq 0 q out outbuf
Cload out 0 1p

* divide-by-6 input on QB
Xfb fbin qb vdiv 0 sg13g2_inv_1
Cfb fbin 0 2f

* one valid divider state while CK2 is low
.ic v(q)=0 v(qb)={vddq} v(xdiv.mx)=0 v(xdiv.mxb)={vddq}

.options method=trap
.tran 2p 40n 0 2p

.control
run
let vsup = v(vdd)[0]
let vquiet = v(vddq)[0]
let vmid = vsup/2
let vq2 = vquiet/2
let vlo = 0.2*vsup
let vhi = 0.8*vsup

* OUT edges over 20 core-clock cycles from the third rising edge
let k = 3
let high = 0
let rsum = 0
let fsum = 0
meas tran tstart when v(out)=$&vmid rise=3
while k < 23
  meas tran tr when v(out)=$&vmid rise=$&k
  meas tran tf when v(out)=$&vmid fall=1 td=$&tr
  let high = high + tf - tr
  let tw = tr - 300p
  meas tran er trig v(out) val=$&vlo rise=1 td=$&tw targ v(out) val=$&vhi rise=1 td=$&tw
  let tw = tf - 300p
  meas tran ef trig v(out) val=$&vhi fall=1 td=$&tw targ v(out) val=$&vlo fall=1 td=$&tw
  let rsum = rsum + er
  let fsum = fsum + ef
  let k = k + 1
end
meas tran tstop when v(out)=$&vmid rise=23
let period = 1e12*(tstop - tstart)/20
let duty = 100*high/(tstop - tstart)
let rise = 1e12*rsum/20
let fall = 1e12*fsum/20

* CK2 duty as delivered by the kit buffer
meas tran c1 when v(ck2)=$&vq2 rise=10
meas tran c2 when v(ck2)=$&vq2 fall=1 td=$&c1
meas tran c3 when v(ck2)=$&vq2 rise=11
let ck2duty = 100*(c2 - c1)/(c3 - c1)

* CLKN against CLKP at both CK2 edges
meas tran sn1 when v(clkn)=$&vq2 rise=20
meas tran sp1 when v(clkp)=$&vq2 fall=1 td=$&c1
let tw = sn1 - 200p
meas tran sp1 when v(clkp)=$&vq2 fall=1 td=$&tw
let tw = sn1 + 200p
meas tran sn2 when v(clkn)=$&vq2 fall=1 td=$&tw
meas tran sp2 when v(clkp)=$&vq2 rise=1 td=$&tw
let skewr = 1e12*(sp1 - sn1)
let skewf = 1e12*(sp2 - sn2)
let skew = abs(skewr)
if abs(skewf) > skew
  let skew = abs(skewf)
end

* supply power, 1 pF load included
meas tran iddq avg i(vddq) from=$&tstart to=$&tstop
meas tran idd avg i(vdd) from=$&tstart to=$&tstop
let power = -1e3*(vquiet*iddq + vsup*idd)

* last-stage current while OUT is low and settled
meas tran tf when v(out)=$&vmid fall=10
meas tran tr when v(out)=$&vmid rise=1 td=$&tf
let t1 = tf + 0.3*(tr - tf)
let t2 = tf + 0.7*(tr - tf)
meas tran icrow avg i(vdd) from=$&t1 to=$&t2
let crowbar = -1e6*icrow

echo "clkout.duty_pct = $&duty"
echo "clkout.rise_ps = $&rise"
echo "clkout.fall_ps = $&fall"
echo "clkout.skew_ps = $&skew"
echo "clkout.power_mw = $&power"
echo "clkout.crowbar_ua = $&crowbar"
echo "clkout.period_ps = $&period"
echo "clkout.ck2_duty_pct = $&ck2duty"
echo "clkout.skew_rise_ps = $&skewr"
echo "clkout.skew_fall_ps = $&skewf"
.endc
.end
