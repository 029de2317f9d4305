* div6 block bench
.include header.spice
.include cells.spice

.param fin=600e6
.param period={1/fin}
.param tstop={0.5n+96.25*period}
.options method=trap

* supplies, with the FB load on its own rail so that power is the divider's alone
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vq vddq 0 1.0

* clock through a kit buffer on VDDQ
* The drive is held high after tstop for the static current figure.
Vsrc src 0 pulse(0 1.0 0.5n 30p 30p {period/2-30p} {period})
Bhold drive 0 v = time < tstop ? v(src) : 1.0
Xbuf in drive vddq 0 sg13g2_buf_1

Xdut vdd 0 in cnt fb 0 div6

* loads
Ccnt cnt 0 5f
Xpfd fbbuf fb vload 0 sg13g2_inv_1
Cfbbuf fbbuf 0 2f
Cwfb fb 0 3f

* Start from the illegal divide-by-3 state (both flops set) to show that it clears.
.ic v(xdut.qa)={vdd} v(xdut.a_slave)=0 v(fb)={vdd} v(xdut.b_slave)=0

.control
foreach freq 600 650
  alterparam fin = {$freq}e6
  reset
  tran 5p 170n 0 5p
  if $freq eq 600
    set tag = ""
  else
    set tag = "_650"
  end

  * A failed meas keeps the old value, so a failure must read as zero.
  let tfirst = 0
  let tlast = 0
  let tin = 0
  let isup = 0
  let istatic = 0
  meas tran vsup avg v(vdd) from=1n to=2n
  let half = vsup / 2
  meas tran tfirst when v(fb)=$&half rise=3
  meas tran tlast when v(fb)=$&half rise=13

  * edges counted over ten FB periods
  let din = v(in) gt 0.5
  let dcnt = v(cnt) gt half
  let n = length(din)
  let tt = time[1,n-1]
  let win = (tt gt tfirst) * (tt le tlast)
  let inrise = ((din[1,n-1] - din[0,n-2]) gt 0.5) * win
  let cntrise = ((dcnt[1,n-1] - dcnt[0,n-2]) gt 0.5) * win
  let nin = mean(inrise) * length(inrise)
  let ncnt = mean(cntrise) * length(cntrise)
  let ratio = nin / 10
  let cnt_ratio = nin / ncnt

  * the IN edge that starts the last counted FB edge
  let tsearch = tlast - 1.5e-9
  meas tran tin when v(in)=0.5 rise=1 td=$&tsearch
  let fb_delay_ps = (tlast - tin) * 1e12

  meas tran isup avg i(vdd) from=$&tfirst to=$&tlast
  let power_uw = -isup * vsup * 1e6
  meas tran istatic avg i(vdd) from=165n to=170n
  let crowbar_ua = -istatic * 1e6

  echo "div6.ratio$tag = $&ratio"
  echo "div6.cnt_ratio$tag = $&cnt_ratio"
  echo "div6.fb_delay_ps$tag = $&fb_delay_ps"
  echo "div6.power_uw$tag = $&power_uw"
  echo "div6.crowbar_ua$tag = $&crowbar_ua"
end
.endc
.end
