* cp and cpbuf: pump currents, matching, buffer offset and net charge
.include header.spice
.include cells.spice

* Supplies and bias
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Ipump ipump 0 25u
Iamp iamp 0 20u

* Control voltage
Vctrl vctrl 0 dc 0.6

* Switch drive through kit inverters, as from the PFD
Vup_src up_src 0 dc 0 pulse(0 {vdd} 10n 30p 30p 200p 10n)
Vupb_src upb_src 0 dc {vdd} pulse({vdd} 0 10n 30p 30p 200p 10n)
Vdn_src dn_src 0 dc 0 pulse(0 {vdd} 10n 30p 30p 200p 10n)
Vdnb_src dnb_src 0 dc {vdd} pulse({vdd} 0 10n 30p 30p 200p 10n)
Xup1 up_n up_src vdrive 0 sg13g2_inv_1
Xup2 up up_n vdrive 0 sg13g2_inv_1
Xupb1 upb_n upb_src vdrive 0 sg13g2_inv_1
Xupb2 upb upb_n vdrive 0 sg13g2_inv_1
Xdn1 dn_n dn_src vdrive 0 sg13g2_inv_1
Xdn2 dn dn_n vdrive 0 sg13g2_inv_1
Xdnb1 dnb_n dnb_src vdrive 0 sg13g2_inv_1
Xdnb2 dnb dnb_n vdrive 0 sg13g2_inv_1

* Device under test
Xpump vdd 0 up upb dn dnb vctrl dump ipump cp
Xbuffer vdd 0 vctrl dump iamp cpbuf

.control
let vsup = @vdd[dc]
set worst_mismatch = 0
set worst_offset = 0

* DC currents at three control voltages
foreach tag 040 060 080
  let vc = $tag / 100
  alter Vctrl dc = $&vc

  alter Vup_src dc = $&vsup
  alter Vupb_src dc = 0
  alter Vdn_src dc = 0
  alter Vdnb_src dc = $&vsup
  op
  let iup = i(Vctrl) * 1e6
  let offset_up = abs(v(dump) - v(vctrl)) * 1e3
  set iup_s = $&iup
  set offset_up_s = $&offset_up

  alter Vup_src dc = 0
  alter Vupb_src dc = $&vsup
  alter Vdn_src dc = $&vsup
  alter Vdnb_src dc = 0
  op
  let iup = $iup_s
  let idn = -i(Vctrl) * 1e6
  let offset = max(abs(v(dump) - v(vctrl)) * 1e3, $offset_up_s)
  let mismatch = 200 * (iup - idn) / (iup + idn)
  echo "cp.iup_ua_$tag = $&iup"
  echo "cp.idn_ua_$tag = $&idn"
  echo "cp.mismatch_pct_$tag = $&mismatch"
  let worst = max(abs(mismatch), $worst_mismatch)
  set worst_mismatch = $&worst
  let worst = max(offset, $worst_offset)
  set worst_offset = $&worst
end
echo "cp.mismatch_pct = $worst_mismatch"
echo "cpbuf.offset_mv = $worst_offset"

* Idle power at mid window, both sources steered to DUMP
alter Vctrl dc = 0.6
alter Vup_src dc = 0
alter Vupb_src dc = $&vsup
alter Vdn_src dc = 0
alter Vdnb_src dc = $&vsup
op
let power = -i(Vdd) * vsup * 1e6
echo "cp.power_uw = $&power"

* Net charge per cycle with UP and DN both 200 ps wide and all four edges together
* Behind the PFD the edges are not together, so the pump bench gives the figure that counts.
tran 2p 42n
meas tran qnet integ i(Vctrl) from=30n to=40n
let qnet_fc = qnet * 1e15
echo "cp.net_charge_fc = $&qnet_fc"
.endc
.end
