* lpf: measured R, C1, C2 and hold settling
.include header.spice
.include cells.spice

* Supplies
Vdd vdd 0 {vdd}
Vset vset 0 dc 0.6

* Hold control through kit cells
Vhold_src hold_src 0 dc 0
Xholdbuf hold hold_src vdd 0 sg13g2_buf_1

* Control node driven for the small-signal runs
Vac vctrl_drive 0 dc 0.6 ac 1
Rdrive vctrl_drive vctrl 1m

Xlpf vdd 0 vctrl vset hold lpf

.control
let vsup = @vdd[dc]

* Small-signal fit, hold open
* The zero is near 300 kHz, where the C1 branch gives tau and C1, and C2 is taken at 30 MHz,
* where the C1 branch is almost pure R.
ac lin 1 300k 300k
let w1 = 2 * pi * 300e3
let y1 = -i(Vac) / v(vctrl)
let h1 = v(vctrl) / v(xlpf.c1top)
let tau = imag(h1) / w1
let c1 = real(y1) * (1 + (w1 * tau)^2) / (w1^2 * tau)
let r = tau / c1
set c1_s = $&c1
set r_s = $&r

ac lin 1 30meg 30meg
let c1 = $c1_s
let r = $r_s
let tau = r * c1
let w2 = 2 * pi * 30e6
let y2 = -i(Vac) / v(vctrl)
let c2 = (imag(y2) - w2 * c1 / (1 + (w2 * tau)^2)) / w2
let r_kohm = r / 1e3
let c1_pf = c1 * 1e12
let c2_pf = real(c2) * 1e12
echo "lpf.r_kohm = $&r_kohm"
echo "lpf.c1_pf = $&c1_pf"
echo "lpf.c2_pf = $&c2_pf"

* Off-state leakage into VSET, hold open, across the window
alter Vset dc = 0.45
alter Vac dc = 0.8
op
let leak_high = abs(i(Vset)) * 1e9
set leak_high_s = $&leak_high
alter Vset dc = 0.75
alter Vac dc = 0.4
op
let leak = max(abs(i(Vset)) * 1e9, $leak_high_s)
echo "lpf.leak_na = $&leak"

* Hold settling from 0 V at both lock-range ends and mid
* VCTRL is released from its drive for this run.
alter Rdrive r = 1e12
alter Vhold_src dc = $&vsup
set hold_ok = 1
foreach tag 045 060 075
  let target = $tag / 100
  alter Vset dc = $&target
  set target_s = $&target
  tran 1n 2u uic
  let last = length(v(vctrl)) - 1
  let error_vctrl = abs(v(vctrl)[last] - $target_s) * 1e3
  let error_c1 = abs(v(xlpf.c1top)[last] - $target_s) * 1e3
  echo "lpf.hold_error_mv_$tag = $&error_vctrl $&error_c1"
  if error_vctrl > 1
    set hold_ok = 0
  end
  if error_c1 > 1
    set hold_ok = 0
  end
end
echo "lpf.hold_ok = $hold_ok"
.endc
.end
