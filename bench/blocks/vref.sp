* vref bench: levels over supply and temperature, supply movement, headroom, current, start-up and noise
.include header.spice
.include cells.spice

* supply, and EN through a buffer as the logic drives it
VDD vdd 0 dc {vdd} ac 0
VEN en_in 0 dc {vdd} pwl(0 0 0.5u 0 0.5001u {vdd})
XEN en en_in vdd 0 sg13g2_buf_1
X1 vdd 0 en vrefq vvar vref

* the vreg replica draws about 10 uA from VREFQ
RREP vrefq 0 100k

.control
set noaskquit

* levels, supply movement, headroom at 1.14 V and current, at each temperature
foreach t -40 27 125
  option temp = $t
  op
  dc vdd 1.14 1.26 0.06
  let q = v(vrefq)
  let v = v(vvar)
  * own current, without the 10 uA that leaves through VREFQ into the replica's stand-in
  let i = -i(vdd) - v(vrefq) / 100k
  let q0 = q[0]
  let q1 = q[1]
  let q2 = q[2]
  let v0 = v[0]
  let v1 = v[1]
  let v2 = v[2]
  let move_mv = 1000 * (vecmax(v) - vecmin(v))
  let qmove_mv = 1000 * (vecmax(q) - vecmin(q))
  let headroom_v = 1.14 - v0
  let current_ua = 1e6 * vecmax(i)
  echo "vref.vrefq_1p14_v_at_$t = $&q0"
  echo "vref.vrefq_1p20_v_at_$t = $&q1"
  echo "vref.vrefq_1p26_v_at_$t = $&q2"
  echo "vref.vvar_1p14_v_at_$t = $&v0"
  echo "vref.vvar_1p20_v_at_$t = $&v1"
  echo "vref.vvar_1p26_v_at_$t = $&v2"
  echo "vref.vvar_supply_mv_at_$t = $&move_mv"
  echo "vref.vrefq_supply_mv_at_$t = $&qmove_mv"
  echo "vref.headroom_1p14_v_at_$t = $&headroom_v"
  echo "vref.current_ua_at_$t = $&current_ua"
  destroy all
end

* VVAR noise, nV/rtHz, ten points a decade from 1 kHz
foreach t -40 27 125
  option temp = $t
  noise v(vvar) vdd dec 10 1k 100meg
  setplot previous
  let n = 1e9 * onoise_spectrum
  let n10k = n[10]
  let n100k = n[20]
  let n1m = n[30]
  let n3m = n[35]
  let n10m = n[40]
  let loop_band = vecmax(n[25,35])
  let whole_band = vecmax(n[10,35])
  echo "vref.noise_10k_nv_at_$t = $&n10k"
  echo "vref.noise_100k_nv_at_$t = $&n100k"
  echo "vref.noise_1m_nv_at_$t = $&n1m"
  echo "vref.noise_3m_nv_at_$t = $&n3m"
  echo "vref.noise_10m_nv_at_$t = $&n10m"
  echo "vref.noise_max_300k_3m_nv_at_$t = $&loop_band"
  echo "vref.noise_max_10k_3m_nv_at_$t = $&whole_band"
  destroy all
end

* start-up from EN at the corner's supply, against each temperature's operating point
foreach t -40 27 125
  option temp = $t
  op
  let op_vvar = v(vvar)
  let op_vrefq = v(vrefq)
  set vvar_final = "$&op_vvar"
  set vrefq_final = "$&op_vrefq"
  tran 2n 6u 0 2n uic
  meas tran en_rise when v(en)=0.6 rise=1
  let vdev = abs(v(vvar) / $vvar_final - 1)
  let qdev = abs(v(vrefq) / $vrefq_final - 1)
  meas tran vvar_last when vdev=0.01 cross=last
  meas tran vrefq_last when qdev=0.01 cross=last
  meas tran handover when v(x1.su)=0.6 fall=1
  meas tran vvar_end find v(vvar) at=5.9u
  let vvar_ready_us = 1e6 * (vvar_last - en_rise)
  let vrefq_ready_us = 1e6 * (vrefq_last - en_rise)
  let handover_us = 1e6 * (handover - en_rise)
  let residual_mv = 1000 * (vvar_end - $vvar_final)
  echo "vref.vvar_ready_us_at_$t = $&vvar_ready_us"
  echo "vref.vrefq_ready_us_at_$t = $&vrefq_ready_us"
  echo "vref.handover_us_at_$t = $&handover_us"
  echo "vref.vvar_residual_mv_at_$t = $&residual_mv"
  destroy all
end
.endc
.end
