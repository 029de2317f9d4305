* rearm bench: the quiet rail's start-up bypass timer after EN falls, bias and vreg from rest
.include header.spice
.include cells.spice

* EN rises at 10 ns, falls at 12 us and rises again at 72 us; the measures below use the same instants
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 10n 0 10.1n {vdd} 12u {vdd} 12.0001u 0 72u 0 72.0001u {vdd})
Xbias vdd 0 en ipump ivco iamp ireg vmid vlo vhi bias
Rpump ipump vdd 10k
Ramplifier iamp vdd 10k
Rvco ivco vdd 10k
Xvreg vdd 0 ireg vddq vreg
* The divider chain's 6 mA at the rail's level while EN is high, through a switch on EN,
* because the chain stops with EN low and a fixed load then holds the start-up kick on.
Rchain vddq chain 175
Xchain chain en 0 0 sg13_lv_nmos w=100u l=0.13u ng=20
Rrest vddq 0 1meg
* 1e10 Ohm a node, as in the start-up bench, for the operating point at rest
.options rshunt=1e10 method=trap

.control
set noaskquit
tran 5n 90u 0 5n
let half = v(vdd)[0] / 2

* first start: the bypass opens when run falls
meas tran bypass_first when v(xvreg.run)=$&half fall=1
* after EN falls: the timer's run inverter flips back, then the timer nears ground
meas tran run_back when v(xvreg.run)=$&half rise=1 td=12u
meas tran timer_half when v(xvreg.timer)=$&half fall=1 td=12u
meas tran timer_tenth when v(xvreg.timer)=0.12 fall=1 td=12u
meas tran timer_at_fall find v(xvreg.timer) at=11.99u
* second start, 60 us after EN fell
meas tran bypass_again when v(xvreg.run)=$&half fall=1 td=72u

let rearm_run_us = (run_back - 12u) * 1e6
let rearm_half_us = (timer_half - 12u) * 1e6
let rearm_tenth_us = (timer_tenth - 12u) * 1e6
let first_us = (bypass_first - 10n) * 1e6
let again_us = (bypass_again - 72u) * 1e6
echo "rearm.timer_at_fall_v = $&timer_at_fall"
echo "rearm.bypass_first_us = $&first_us"
echo "rearm.run_back_us = $&rearm_run_us"
echo "rearm.timer_half_us = $&rearm_half_us"
echo "rearm.timer_tenth_us = $&rearm_tenth_us"
echo "rearm.bypass_again_us = $&again_us"
.endc
.end
