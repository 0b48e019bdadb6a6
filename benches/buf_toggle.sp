* Kalvo bench buf_toggle: EN_BUF's edges seen on VREF, whole IP (design review, R1)
* Fuse code 0, the controller held in reset, VREF_BUF into 100 pF || 24 kOhm (50 uA). EN_BUF
* (VCCD level, 10 ns edges) is high at the operating point, falls at 20 us and rises at 100 us.
* Figures: vref_fall_mv and vref_rise_mv (VREF's largest move from its value just before the edge,
* from the edge to 50 us later), toggle_vref_mv (the larger of the two), toggle_wake_us (from the
* rise until VREF_BUF stays within 0.1 % of its final value, at 180 us); printed only when VREF
* and VREF_BUF are within 100 mV of 1.2 V at the start and the end. The supply current with the
* buffer off is the testmode bench's (idd_off_ua), which the datasheet reads.
.param vdd=3.3 vccd=1.8
.include ../spice/kalvo.spice
Xdut vdda 0 vccd vref tpin 0 0 0 0 0 0 0 vref_buf en_buf kalvo
Vdd vdda 0 {vdd}
Vccd vccd 0 {vccd}
Ven en_buf 0 dc {vccd} pwl(0 {vccd} 20u {vccd} 20.01u 0 100u 0 100.01u {vccd})
Cload vref 0 2p
Rpin tpin 0 10meg
Cpin tpin 0 10p
Cbuf vref_buf 0 100p
Rbuf vref_buf 0 24k
.control
save v(vref) v(vref_buf)
tran 10n 180u
meas tran vr0 find v(vref) at=19.99u
meas tran vb0 find v(vref_buf) at=19.99u
meas tran vr1 find v(vref) at=99.99u
meas tran vrend find v(vref) at=180u
meas tran vbend find v(vref_buf) at=180u
let ok = (abs(vr0 - 1.2) lt 0.1) and (abs(vb0 - 1.2) lt 0.1) and (abs(vrend - 1.2) lt 0.1) and (abs(vbend - 1.2) lt 0.1)
if ok
  echo "op_ok = 1"
* VREF's move after the fall (against VREF just before it) and after the rise
  let dfall = abs(v(vref) - vr0)
  meas tran dfall_max max dfall from=20u to=70u
  let drise = abs(v(vref) - vr1)
  meas tran drise_max max drise from=100u to=150u
  let vref_fall_mv = dfall_max*1000
  let vref_rise_mv = drise_max*1000
  let toggle_vref_mv = vref_fall_mv
  if vref_rise_mv gt vref_fall_mv
    let toggle_vref_mv = vref_rise_mv
  end
* the wake: the last time VREF_BUF is 0.1 % away from its final value, from EN_BUF's rise
  let verr = abs(v(vref_buf) - vbend)/vbend
  meas tran twake when verr=1e-3 cross=last from=100u
  let toggle_wake_us = (twake - 100u)*1e6
  print vref_fall_mv vref_rise_mv toggle_vref_mv toggle_wake_us
else
  echo "op_ok = 0"
end
.endc
.end
