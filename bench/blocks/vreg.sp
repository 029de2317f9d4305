* vreg bench: VDDQ level, supply ripple, load pulses, load step and start-up
.include header.spice
.include cells.spice

.param iload=6m
.param idc=6m
.param ripple=0
.param fripple=20meg
.param ipulse=0
.param istep=0
.param ireg0=20u
.param rload=1g

* supply through 1 Ohm
VSUP vsrc 0 dc {vdd} ac 1 sin({vdd} {ripple} {fripple})
RSUP vsrc vdd 1

* bias sink pulling IREG out of the pin
IREG ireg 0 dc {ireg0} pulse({ireg0} 20u 100n 10n 10n 1 2)

X1 vdd 0 ireg vddq vreg

* divider chain load
* The pulse source stands for the chain's switching current: 30 mA for 30 ps at 2.4 GHz,
* 0.9 pC a cycle. With pulses on, the DC part drops to 3.84 mA to keep 6 mA on average.
ILOAD vddq 0 dc {idc}
IPULSE vddq 0 pulse(0 {ipulse} 1n 5p 5p 25p {1/2.4g})
ISTEP vddq 0 pulse(0 {istep} 20n 100p 100p 100n 1 1)
RLOAD vddq 0 {rload}

* Guesses for the operating point. Without them the solver once settled on a false
* point after a reset (tap at 34 V) and the pulse run started from it.
.nodeset v(vddq)={vdd-0.15} v(x1.tap)={vdd-0.16} v(x1.repl)=0.62 v(x1.vref)=0.62
+ v(x1.gsrc)={vdd-0.42} v(x1.sense)=0.4 v(x1.nbias)=0.24

.control
set noaskquit

* operating point with 6 mA
op
let vdd_v = v(vsrc)
let vddq_v = v(vddq)
let overhead_mw = 1000 * vdd_v * (-i(vsup) - 6m)
echo "vreg.vddq_v = $&vddq_v"
echo "vreg.overhead_mw = $&overhead_mw"

* small-signal transfer from the supply
ac dec 20 100k 1g
meas ac ac1m find vdb(vddq) at=1e6
meas ac ac20m find vdb(vddq) at=20e6
meas ac ac100m find vdb(vddq) at=100e6
echo "vreg.ac1m_db = $&ac1m"
echo "vreg.ac20m_db = $&ac20m"
echo "vreg.ac100m_db = $&ac100m"

* 20 mV peak-to-peak at 20 MHz
alterparam ripple=10m
alterparam fripple=20meg
reset
tran 0.1n 600n 0 0.1n
meas tran qmax20 max v(vddq) from=400n to=600n
meas tran qmin20 min v(vddq) from=400n to=600n
let ripple_mv = 1000 * (qmax20 - qmin20)
let rejection_db = 20 * log10(20 / ripple_mv)
echo "vreg.ripple_mv = $&ripple_mv"
echo "vreg.rejection_db = $&rejection_db"

* same at 1 MHz
alterparam fripple=1meg
reset
tran 1n 5u 0 1n
meas tran qmax1 max v(vddq) from=3u to=5u
meas tran qmin1 min v(vddq) from=3u to=5u
let ripple1_mv = 1000 * (qmax1 - qmin1)
echo "vreg.ripple_1m_mv = $&ripple1_mv"

* same at 100 MHz
alterparam fripple=100meg
reset
tran 0.02n 200n 0 0.02n
meas tran qmax100 max v(vddq) from=150n to=200n
meas tran qmin100 min v(vddq) from=150n to=200n
let ripple100_mv = 1000 * (qmax100 - qmin100)
echo "vreg.ripple_100m_mv = $&ripple100_mv"

* load pulses, quiet supply
alterparam ripple=0
alterparam idc=3.84m
alterparam ipulse=30m
reset
tran 1p 40n 0 1p
meas tran dmax max v(vddq) from=35n to=40n
meas tran dmin min v(vddq) from=35n to=40n
meas tran davg avg v(vddq) from=35n to=40n
let droop_mv = 1000 * (dmax - dmin)
echo "vreg.droop_mv = $&droop_mv"
echo "vreg.pulsed_vddq_v = $&davg"

* 6 mA load step at 20 ns, released at 120 ns
alterparam idc=0
alterparam ipulse=0
alterparam istep=6m
reset
tran 10p 220n 0 10p
meas tran vbefore find v(vddq) at=19n
meas tran vfinal find v(vddq) at=115n
meas tran vlow min v(vddq) from=20n to=115n
meas tran vhigh max v(vddq) from=120n to=215n
let settle_level = vfinal - 2m
meas tran tsettle when v(vddq)=$&settle_level rise=1 from=20n
meas tran vback max v(vddq) from=$&tsettle to=115n
let step_low_mv = 1000 * (vfinal - vlow)
let step_ring_mv = 1000 * (vback - vfinal)
let step_high_mv = 1000 * (vhigh - vbefore)
let settle_ns = 1e9 * (tsettle - 20n)
echo "vreg.step_low_mv = $&step_low_mv"
echo "vreg.step_ring_mv = $&step_ring_mv"
echo "vreg.step_high_mv = $&step_high_mv"
echo "vreg.step_settle_ns = $&settle_ns"

* start-up into 175 Ohm once IREG appears at 100 ns
alterparam istep=0
alterparam ireg0=0
alterparam rload=175
reset
tran 1n 3u 0 1n
meas tran vend find v(vddq) at=2.99u
let start_level = 0.95 * vend
meas tran tstart when v(vddq)=$&start_level rise=1
let startup_us = 1e6 * (tstart - 100n)
echo "vreg.startup_vddq_v = $&vend"
echo "vreg.startup_us = $&startup_us"
.endc
.end
