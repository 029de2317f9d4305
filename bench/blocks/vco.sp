* vco bench: band table, tuning gain, pushing, VCTRL capacitance and core power
.include header.spice
.include cells.spice

* supplies and bias
.param vddq = {vdd < 1.17 ? 0.98 : 1.0}
VDD VDD 0 {vdd}
VQ VDDQ 0 {vddq}
IB IVCO 0 50u

* control voltage, with a step that only the capacitance run reaches
VC VCX 0 0.6
VR VCTRL VCX pwl(0 0 62n 0 62.1n 0.1 120n 0.1)

* band bits
VB0 B0 0 0
VB1 B1 0 0
VB2 B2 0 0
VB3 B3 0 0

* oscillator, divider and the splitter's load
XL LP LN 0 coil
XV VDD VDDQ 0 LP LN VCTRL B0 B1 B2 B3 IVCO CKV vco
XT VDDQ 0 CKV CK2 tspc
CL CK2 0 10f

* The tank starts from a 0.8 V differential kick around its common mode.
.ic v(LP)=0.85 v(LN)=0.05

.control
let vdd0 = @vdd[dc]
let fa = vector(16) * 0 - 1
let fb = vector(16) * 0 - 1

* Vectors live in the const plot, and every run's plot is destroyed once read.
* Every corner but typ runs only the range ends and the middle pair.
if abs(vdd0 - 1.2) < 1e-3
  set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
else
  set codes = ( 0 7 8 15 )
end

* band table
foreach code $codes
  foreach tag 040 080
    let vc = $tag / 100
    let run = 1
    if $code = 0
      if vc < 0.6
        if abs(vdd0 - 1.2) > 1e-3
          let run = 0
        end
      end
    end
    if $code = 15
      if vc > 0.6
        if abs(vdd0 - 1.2) > 1e-3
          let run = 0
        end
      end
    end
    if run = 1
      let code = $code
      let b3 = floor(code / 8)
      let b2 = floor((code - 8 * b3) / 4)
      let b1 = floor((code - 8 * b3 - 4 * b2) / 2)
      let b0 = code - 8 * b3 - 4 * b2 - 2 * b1
      alter vb0 dc = $&b0 * $&vdd0
      alter vb1 dc = $&b1 * $&vdd0
      alter vb2 dc = $&b2 * $&vdd0
      alter vb3 dc = $&b3 * $&vdd0
      alter vc dc = $&vc
      tran 8.33p 60n 0 8.33p
      let tp = -1
      meas tran tp trig v(ck2) val=0.49 td=20n rise=1 targ v(ck2) val=0.49 td=20n rise=41
      let f = 80 / tp / 1e9
      if tp < 0
        let f = -1
      end
      echo "vco.f_b{$code}_{$tag}_ghz = $&f"
      set keep = "$&f"
      destroy all
      if vc < 0.6
        let fa[$code] = $keep
      else
        let fb[$code] = $keep
      end
    end
  end
end

* range ends and overlap
let flow = 100
let fhigh = 0
let overlap = 1000
let k = 0
while k < 16
  let lo = fa[k]
  let hi = fb[k]
  if lo > 0
    if lo < flow
      let flow = lo
    end
  end
  if hi > fhigh
    let fhigh = hi
  end
  if k < 15
    let lo2 = fa[k + 1]
    let hi2 = fb[k + 1]
    if lo > 0
      if hi > 0
        if lo2 > 0
          if hi2 > 0
            let span = max(hi - lo, hi2 - lo2)
            let shared = min(hi, hi2) - max(lo, lo2)
            let pct = 100 * shared / span
            if pct < overlap
              let overlap = pct
            end
          end
        end
      end
    end
  end
  let k = k + 1
end
echo "vco.f_low_ghz = $&flow"
echo "vco.f_high_ghz = $&fhigh"
echo "vco.overlap_pct = $&overlap"

* Band nearest 2.4 GHz at 0.6 V, found MSB first like the search logic, then the better of the final pair.
alter vc dc = 0.6
let code = 0
foreach bit 8 4 2 1
  let trial = code + $bit
  let b3 = floor(trial / 8)
  let b2 = floor((trial - 8 * b3) / 4)
  let b1 = floor((trial - 8 * b3 - 4 * b2) / 2)
  let b0 = trial - 8 * b3 - 4 * b2 - 2 * b1
  alter vb0 dc = $&b0 * $&vdd0
  alter vb1 dc = $&b1 * $&vdd0
  alter vb2 dc = $&b2 * $&vdd0
  alter vb3 dc = $&b3 * $&vdd0
  tran 8.33p 60n 0 8.33p
  let tp = -1
  meas tran tp trig v(ck2) val=0.49 td=20n rise=1 targ v(ck2) val=0.49 td=20n rise=41
  set keep = "$&tp"
  destroy all
  if $keep > 0
    if 80 / $keep / 1e9 >= 2.4
      let code = trial
    end
  end
end

* lock-point run of each band of the final pair, with core power
let best = -1
let bestdev = 1
let flock = -1
let power = -1
let last = min(code + 1, 15)
let trial = code
while trial <= last
  let b3 = floor(trial / 8)
  let b2 = floor((trial - 8 * b3) / 4)
  let b1 = floor((trial - 8 * b3 - 4 * b2) / 2)
  let b0 = trial - 8 * b3 - 4 * b2 - 2 * b1
  alter vb0 dc = $&b0 * $&vdd0
  alter vb1 dc = $&b1 * $&vdd0
  alter vb2 dc = $&b2 * $&vdd0
  alter vb3 dc = $&b3 * $&vdd0
  tran 8.33p 60n 0 8.33p
  let tp = -1
  meas tran tp trig v(ck2) val=0.49 td=20n rise=1 targ v(ck2) val=0.49 td=20n rise=41
  meas tran ivdd avg i(vdd) from=20n to=55n
  set keep = "$&tp"
  set keepi = "$&ivdd"
  destroy all
  if $keep > 0
    let f = 80 / $keep / 1e9
    if abs(f - 2.4) < bestdev
      let bestdev = abs(f - 2.4)
      let best = trial
      let flock = f
      let power = -1000 * $keepi * vdd0
    end
  end
  let trial = trial + 1
end
echo "vco.lock_band = $&best"
echo "vco.f_lock_ghz = $&flock"
echo "vco.power_mw = $&power"

* gain and pushing at the chosen band
let b3 = floor(best / 8)
let b2 = floor((best - 8 * b3) / 4)
let b1 = floor((best - 8 * b3 - 4 * b2) / 2)
let b0 = best - 8 * b3 - 4 * b2 - 2 * b1
alter vb0 dc = $&b0 * $&vdd0
alter vb1 dc = $&b1 * $&vdd0
alter vb2 dc = $&b2 * $&vdd0
alter vb3 dc = $&b3 * $&vdd0
let fk = vector(4) * 0 - 1
foreach k 0 1 2 3
  if $k = 0
    alter vc dc = 0.55
  end
  if $k = 1
    alter vc dc = 0.65
  end
  if $k = 2
    alter vc dc = 0.6
    alter vdd dc = $&vdd0 - 0.01
  end
  if $k = 3
    alter vdd dc = $&vdd0 + 0.01
  end
  tran 8.33p 60n 0 8.33p
  let tp = -1
  meas tran tp trig v(ck2) val=0.49 td=20n rise=1 targ v(ck2) val=0.49 td=20n rise=41
  set keep = "$&tp"
  destroy all
  if $keep > 0
    let fk[$k] = 80 / $keep / 1e9
  end
end
alter vdd dc = $&vdd0
let kvco = 1000 * (fk[1] - fk[0]) / 0.1
let pushing = 1000 * (fk[3] - fk[2]) / 0.02
echo "vco.kvco_mhz_v = $&kvco"
echo "vco.pushing_mhz_v = $&pushing"

* VCTRL capacitance
* VCTRL steps from 0.55 to 0.65 V while the tank runs, and the charge drawn from it is integrated
* between rising zero crossings of the tank voltage over 48 ns, about five gate-network time
* constants, so the gates have settled back to VDDQ and the carrier's own current into the
* varactors integrates to nothing. An equal stretch at 0.55 V gives the baseline.
alter vc dc = 0.55
tran 8.33p 112n 0 8.33p
let vd = v(lp) - v(ln)
meas tran t0 when vd=0 rise=1 td=44n
meas tran t1 when vd=0 rise=1 td=60n
meas tran t2 when vd=0 rise=1 td=61n
meas tran t3 when vd=0 rise=1 td=109n
* Trap makes the source current ring from point to point, so the charge at each crossing is read
* from the running integral over the simulator's own points, not integrated to an interpolated end.
let q = integ(i(vr))
meas tran q0 find q at=$&t0
meas tran q1 find q at=$&t1
meas tran q2 find q at=$&t2
meas tran q3 find q at=$&t3
let qbase = q1 - q0
let qramp = q3 - q2
let cvctrl = -1e12 * (qramp - qbase * (t3 - t2) / (t1 - t0)) / 0.1
echo "vco.cvctrl_pf = $&cvctrl"
.endc
.end
