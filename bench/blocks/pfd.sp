* pfd block bench
.include header.spice
.include cells.spice

.param offset=0 enable=1
Vsupply vdd 0 {vdd}
Vcore vcore 0 {vdd}
Venable en 0 {vdd*enable}

* offset > 0 delays FB, so REF leads
Vref refsource 0 pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
Vfb fbsource 0 pulse(0 {vdd} {3n+offset} 100p 100p 4.9n 10n)
Xrefdrive ref refsource vdd 0 sg13g2_buf_2
Xfbdrive fb fbsource vdd 0 sg13g2_buf_2

Xpfd vcore 0 en ref fb up upb dn dnb ldet pfd

* pump switch gates plus wire
Cup up 0 8f
Cupb upb 0 8f
Cdn dn 0 8f
Cdnb dnb 0 8f
Cldet ldet 0 3f

.control
* zero offset: reset pulse, skew, LDET, power
alterparam offset = 0
reset
tran 1p 23n 0 2p
let half = v(vdd)[1] / 2
meas tran upzero trig v(up) val=$&half td=12.5n rise=1 targ v(up) val=$&half td=12.5n fall=1
meas tran dnzero trig v(dn) val=$&half td=12.5n rise=1 targ v(dn) val=$&half td=12.5n fall=1
meas tran uprise trig v(up) val=$&half td=12.5n rise=1 targ v(upb) val=$&half td=12.5n fall=1
meas tran upfall trig v(up) val=$&half td=12.5n fall=1 targ v(upb) val=$&half td=12.5n rise=1
meas tran dnrise trig v(dn) val=$&half td=12.5n rise=1 targ v(dnb) val=$&half td=12.5n fall=1
meas tran dnfall trig v(dn) val=$&half td=12.5n fall=1 targ v(dnb) val=$&half td=12.5n rise=1
meas tran resetdelay trig v(xpfd.resetnand) val=$&half td=12.5n fall=1 targ v(xpfd.reset) val=$&half td=12.5n rise=1
meas tran ldetzero find v(ldet) at=22.9n
meas tran icore avg i(Vcore) from=12n to=22n
let reset_ps = 1e12 * min(upzero, dnzero)
let skew_ps = 1e12 * max(max(abs(uprise), abs(upfall)), max(abs(dnrise), abs(dnfall)))
let power_uw = -1e6 * icore * v(vdd)[1]
let ldet_zero = ldetzero gt half
echo "pfd.reset_ps = $&reset_ps"
let reset_delay_ps = 1e12 * resetdelay
echo "pfd.reset_delay_ps = $&reset_delay_ps"
echo "pfd.skew_ps = $&skew_ps"
echo "pfd.ldet_zero = $&ldet_zero"
echo "pfd.power_uw = $&power_uw"

* REF and FB 200 ps apart
set half = "$&half"
alterparam offset = 200p
reset
tran 1p 23n 0 2p
meas tran upwide trig v(up) val=$half td=12.5n rise=1 targ v(up) val=$half td=12.5n fall=1
meas tran dnnarrow trig v(dn) val=$half td=12.5n rise=1 targ v(dn) val=$half td=12.5n fall=1
let up_ps = 1e12 * upwide
let up_net_ps = 1e12 * (upwide - dnnarrow)
echo "pfd.up_ps = $&up_ps"
echo "pfd.up_net_ps = $&up_net_ps"

alterparam offset = -200p
reset
tran 1p 23n 0 2p
meas tran dnwide trig v(dn) val=$half td=12.5n rise=1 targ v(dn) val=$half td=12.5n fall=1
meas tran upnarrow trig v(up) val=$half td=12.5n rise=1 targ v(up) val=$half td=12.5n fall=1
let dn_ps = 1e12 * dnwide
let dn_net_ps = 1e12 * (dnwide - upnarrow)
echo "pfd.dn_ps = $&dn_ps"
echo "pfd.dn_net_ps = $&dn_net_ps"

* LDET with 2 ns of error either way
alterparam offset = 2n
reset
tran 1p 23n 0 2p
meas tran ldetlead find v(ldet) at=22.9n
let ldet_lead = ldetlead gt $half
echo "pfd.ldet_lead = $&ldet_lead"

alterparam offset = -2n
reset
tran 1p 23n 0 2p
meas tran ldetlag find v(ldet) at=22.9n
let ldet_lag = ldetlag gt $half
echo "pfd.ldet_lag = $&ldet_lag"

* EN low with REF 2 ns ahead: no pump pulse, LDET clear
alterparam offset = 2n
alterparam enable = 0
reset
tran 1p 23n 0 2p
meas tran upheld max v(up) from=12n to=23n
meas tran ldetheld max v(ldet) from=12n to=23n
let disabled_mv = 1e3 * max(upheld, ldetheld)
echo "pfd.disabled_mv = $&disabled_mv"
alterparam enable = 1

* smallest error that raises LDET, by bisection over 0 to 160 ps
* Offsets stay on the 2 ps step grid, because a source breakpoint half way
* between two grid points stops ngspice with a timestep too small.
foreach sign 1 -1
  set low = 0
  set high = 160e-12
  repeat 5
    let middle = 2e-12 * floor(($low + $high) / 4e-12 + 0.5)
    set middle = "$&middle"
    let offsetnow = $sign * $middle
    set offsetnow = "$&offsetnow"
    alterparam offset = $offsetnow
    reset
    tran 1p 23n 0 2p
    meas tran ldetnow find v(ldet) at=22.9n
    if ldetnow gt $half
      set high = $middle
    else
      set low = $middle
    end
  end
  let threshold_ps = 1e12 * ($low + $high) / 2
  if $sign gt 0
    echo "pfd.threshold_lead_ps = $&threshold_ps"
  else
    echo "pfd.threshold_lag_ps = $&threshold_ps"
  end
end
.endc
.end
