* vwinkick bench: the window comparator's kick on the pump's net charge into the filter
* Two copies of bias, PFD, pump, buffer and filter with REF and FB in step at 100 MHz and VCTRL
* held at 0.40, 0.60 and 0.80 V through 1 MOhm; the first has the clocked window comparator on
* VCTRL, the second an equal comparator on a fixed source, so both REF pins carry the same load.
* Net charge a cycle over the last sixteen of 26 cycles, with and without, at a 10 ps step.
.include header.spice
.include cells.spice

.param level=0.6

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REF, FB and EN as the pump bench drives them
Vref refsrc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Vfb fbsrc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Ven ensrc 0 pwl(0 0 1n 0 1.05n {vdd})
Xenbuf pfden ensrc vbench 0 sg13g2_buf_2

* One chain: bias, PFD, pump, buffer and filter, VCTRL held at LEVEL through 1 MOhm, the
* clocked window comparator reading VPIN, and a second comparator that loads FB as the first
* loads REF, so the pins stay in step. VPROBE carries the pump's current into VCTRL.
.subckt kickchain vdd vbench refsrc fbsrc pfden fblo fbhi hold vctrl vpin
Xrefbuf ref refsrc vbench 0 sg13g2_buf_2
Xfbbuf fb fbsrc vbench 0 sg13g2_buf_2
Xbias vdd 0 vdd ipump ivco iamp ireg vmid vlo vhi bias
Rivco ivco vdd 5k
Rireg ireg vdd 10k
Xpfd vdd 0 pfden ref fb up upb dn dnb ldet pfd
Cldet ldet 0 3f
Xcp vdd 0 up upb dn dnb pumpout dump ipump cp
Vprobe pumpout vctrl 0
Xcpbuf vdd 0 vctrl dump iamp cpbuf
Xlpf vdd 0 vctrl vmid 0 lpf
Rhold hold vctrl 1meg
Xwin vdd 0 ref vpin vlo vhi vlow vhigh vwin
Clow vlow 0 5f
Chigh vhigh 0 5f
Vfbpin fbpin 0 {level}
Xfbwin vdd 0 fb fbpin fblo fbhi fblow fbhigh vwin
Cfblow fblow 0 5f
Cfbhigh fbhigh 0 5f
.ends

Vhold hold 0 {level}
Vfblo fblo 0 {0.375 * vdd}
Vfbhi fbhi 0 {0.625 * vdd}

* Comparator on VCTRL
Xwith vdd vbench refsrc fbsrc pfden fblo fbhi hold vctrl vpin kickchain
Vsense vctrl vpin 0

* Copy with the comparator on its own source
Xfree vdd vbench refsrc fbsrc pfden fblo fbhi hold vctrl2 vpin2 kickchain
Vpin2 vpin2 0 {level}

.options method=trap

.control
set noaskquit
let half = @vdd[dc] / 2

* The filter takes about ten cycles to settle after EN, so the last sixteen of 26 are read.
set first = 10
set cycles = 26
let from = 1n + $first * 10n
let to = 1n + $cycles * 10n
let count = $cycles - $first
let middle = from + count / 2 * 10n
let last = 2n + ($cycles - 1) * 10n
let before = last - 0.5n
let after = last + 3n
let stop = to + 1n

foreach tag 040 060 080
  let target = $tag / 100
  alterparam level = $&target
  reset
  tran 10p $&stop 0 10p

  meas tran qwith integ i(v.xwith.vprobe) from=$&from to=$&to
  meas tran qfree integ i(v.xfree.vprobe) from=$&from to=$&to
  meas tran qwithearly integ i(v.xwith.vprobe) from=$&from to=$&middle
  meas tran qfreeearly integ i(v.xfree.vprobe) from=$&from to=$&middle
  meas tran qwin integ i(Vsense) from=$&from to=$&to
  meas tran qwinfree integ i(Vpin2) from=$&from to=$&to
  meas tran ppwith pp v(vctrl) from=$&before to=$&after
  meas tran ppfree pp v(vctrl2) from=$&before to=$&after
  meas tran vwith avg v(vctrl) from=$&from to=$&to
  meas tran skew trig v(xwith.ref) val=$&half rise=$cycles targ v(xwith.fb) val=$&half rise=$cycles
  meas tran lowread find v(xwith.vlow) at=$&before
  meas tran highread find v(xwith.vhigh) at=$&before

  let with_fc = qwith / count * 1e15
  let free_fc = qfree / count * 1e15
  let kick_fc = with_fc - free_fc
  let with_early_fc = qwithearly / (count / 2) * 1e15
  let free_early_fc = qfreeearly / (count / 2) * 1e15
  let win_fc = qwin / count * 1e15
  let win_free_fc = -qwinfree / count * 1e15
  let ppwith_mv = ppwith * 1e3
  let ppfree_mv = ppfree * 1e3
  let skew_ps = skew * 1e12
  echo "vwinkick.vctrl_v_$tag = $&vwith"
  echo "vwinkick.net_charge_with_fc_$tag = $&with_fc"
  echo "vwinkick.net_charge_without_fc_$tag = $&free_fc"
  echo "vwinkick.kick_effect_fc_$tag = $&kick_fc"
  echo "vwinkick.first_half_with_fc_$tag = $&with_early_fc"
  echo "vwinkick.first_half_without_fc_$tag = $&free_early_fc"
  echo "vwinkick.comparator_net_with_fc_$tag = $&win_fc"
  echo "vwinkick.comparator_net_without_fc_$tag = $&win_free_fc"
  echo "vwinkick.vctrl_pp_with_mv_$tag = $&ppwith_mv"
  echo "vwinkick.vctrl_pp_without_mv_$tag = $&ppfree_mv"
  echo "vwinkick.pin_skew_ps_$tag = $&skew_ps"
  echo "vwinkick.vlow_vhigh_$tag = $&lowread $&highread"
end
.endc
.end
