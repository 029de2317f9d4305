* bias: currents, presets, settling, power and start-up from a slow supply
.include header.spice
.include cells.spice

* Supply and enable
VDD vdd 0 {vdd}
VBIAS vdd vdd_bias 0
VEN en_in 0 pwl(0 0 0.5u 0 0.5001u {vdd})
XEN en en_in vdd 0 sg13g2_buf_1

X1 vdd_bias 0 en ipump ivco iamp ireg vmid vlo vhi bias

* Consumer loads, a diode PMOS at each pin
VAP ipump_load ipump 0
VAV ivco_load ivco 0
VAA iamp_load iamp 0
VAR ireg_load ireg 0
XLP ipump_load ipump_load vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XLV ivco_load ivco_load vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XLA iamp_load iamp_load vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XLR ireg_load ireg_load vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
CLM vmid 0 0.2p
CLL vlo 0 0.2p
CLH vhi 0 0.2p

* Pump current into the filter's resistor
* A copy of the IPUMP diode drives a 24 kOhm rppd, because the pin cannot take the resistor in
* series with its diode and keep 0.3 V. The resistor follows the corner's rppd model.
XLF filter ipump_load vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XRF filter 0 0 rppd w=1u l=93.2u b=0

* Second copy on a 10 us supply ramp with EN high
VRAMP vdd_ramp 0 pwl(0 0 10u {vdd})
XENR en_ramp vdd_ramp vdd_ramp 0 sg13g2_buf_1
X2 vdd_ramp 0 en_ramp rpump rvco ramp rreg rmid rlo rhi bias
VRP rpump_load rpump 0
VRV rvco_load rvco 0
VRA ramp_load ramp 0
VRR rreg_load rreg 0
XRLP rpump_load rpump_load vdd_ramp vdd_ramp sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XRLV rvco_load rvco_load vdd_ramp vdd_ramp sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XRLA ramp_load ramp_load vdd_ramp vdd_ramp sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRLR rreg_load rreg_load vdd_ramp vdd_ramp sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* Third copy with every pin held at 0.3 V
X3 vdd 0 en cpump cvco camp creg cmid clo chi bias
VCP cpump 0 0.3
VCV cvco 0 0.3
VCA camp 0 0.3
VCR creg 0 0.3

* Gear, because trap rings by 2% on the ammeter currents at a fixed step and the 1% settling
* band would read that as current still moving.
.option method=gear

.control
tran 1n 14u 0 1n

* Final values
meas tran ip_end avg i(VAP) from=13.5u to=14u
meas tran iv_end avg i(VAV) from=13.5u to=14u
meas tran ia_end avg i(VAA) from=13.5u to=14u
meas tran ir_end avg i(VAR) from=13.5u to=14u
meas tran vmid_end avg v(vmid) from=13.5u to=14u
meas tran vlo_end avg v(vlo) from=13.5u to=14u
meas tran vhi_end avg v(vhi) from=13.5u to=14u
meas tran vfilter_end avg v(filter) from=13.5u to=14u
meas tran ibias_end avg i(VBIAS) from=13.5u to=14u
meas tran vdd_end avg v(vdd) from=13.5u to=14u

* Shut down
meas tran ibias_off avg i(VBIAS) from=0.3u to=0.5u
meas tran iout_off avg i(VAP) from=0.3u to=0.5u

* Settling after EN, the last exit from a 1% band of every current
meas tran en_rise when v(en)=0.6 rise=1
let dev_p = abs(i(VAP) / ip_end - 1)
let dev_v = abs(i(VAV) / iv_end - 1)
let dev_a = abs(i(VAA) / ia_end - 1)
let dev_r = abs(i(VAR) / ir_end - 1)
meas tran last_p when dev_p=0.01 cross=last
meas tran last_v when dev_v=0.01 cross=last
meas tran last_a when dev_a=0.01 cross=last
meas tran last_r when dev_r=0.01 cross=last
let settle = (max(max(last_p, last_v), max(last_a, last_r)) - en_rise) * 1e6

* Supply ramp, against the first copy
meas tran rp_end avg i(VRP) from=13.5u to=14u
meas tran rv_end avg i(VRV) from=13.5u to=14u
meas tran ra_end avg i(VRA) from=13.5u to=14u
meas tran rr_end avg i(VRR) from=13.5u to=14u
let ramp_error = 100 * max(max(abs(rp_end / ip_end - 1), abs(rv_end / iv_end - 1)), max(abs(ra_end / ia_end - 1), abs(rr_end / ir_end - 1)))
let ramp_dev = abs(i(VRP) / ip_end - 1)
meas tran ramp_last when ramp_dev=0.01 cross=last
let ramp_start = ramp_last * 1e6

* Compliance at 0.3 V, against the loaded pins
meas tran cp_end avg i(VCP) from=13.5u to=14u
meas tran cv_end avg i(VCV) from=13.5u to=14u
meas tran ca_end avg i(VCA) from=13.5u to=14u
meas tran cr_end avg i(VCR) from=13.5u to=14u
* The held pins return current into their sources, so their readings are negative.
let compliance = 100 * min(min(-cp_end / ip_end - 1, -cv_end / iv_end - 1), min(-ca_end / ia_end - 1, -cr_end / ir_end - 1))

let ipump_ua = ip_end * 1e6
let ivco_ua = iv_end * 1e6
let iamp_ua = ia_end * 1e6
let ireg_ua = ir_end * 1e6
let power_mw = ibias_end * vdd_end * 1e3
let off_ua = (ibias_off + iout_off) * 1e6
echo "bias.ipump_ua = $&ipump_ua"
echo "bias.ivco_ua = $&ivco_ua"
echo "bias.iamp_ua = $&iamp_ua"
echo "bias.ireg_ua = $&ireg_ua"
echo "bias.vmid_v = $&vmid_end"
echo "bias.vlo_v = $&vlo_end"
echo "bias.vhi_v = $&vhi_end"
echo "bias.settle_us = $&settle"
echo "bias.power_mw = $&power_mw"
echo "bias.ipump_r_v = $&vfilter_end"
echo "bias.ramp_start_us = $&ramp_start"
echo "bias.ramp_error_pct = $&ramp_error"
echo "bias.compliance_pct = $&compliance"
echo "bias.off_ua = $&off_ua"
.endc
.end
