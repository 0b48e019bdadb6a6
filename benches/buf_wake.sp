* Kalvo bench buf_wake: kalvo_buf waking from its off state, and its current when off
* kalvo_buf with kalvo_bias and kalvo_ls for EN; VREF is an ideal 1.2 V and VF sits at VREF, as the
* filter keeps it while the buffer is off. EN_BUF (VCCD level) is high, falls at 20 us (off), rises
* at 80 us (wake); CL 100 pF. A second buffer, EN_BUF low throughout, on its own supply source,
* gives the settled off current (a switched instance's supply current just after its edges
* carries the solver's tolerance, tens of nA), read at the operating point. Figures: wake_us, from
* EN_BUF's rise until VREF_BUF stays within 0.1 % of its final value (at 160 us); off_na, the off
* buffer's current from VDDA; on_ua, the switched buffer's current at 160 us; vf_kick_mv, the
* largest move of VF from 1.2 V after either edge. Printed only when VREF_BUF is within 100 mV of
* 1.2 V at start and end.
.param vdd=3.3 vccd=1.8
Xbuf vref vref_buf en enb vbp vbpc vbn vbnc vddb 0 out out x x kalvo_buf
Xls en_buf en enb vccd vdda 0 kalvo_ls
Xoff vref vref_off en_off enb_off vbp vbpc vbn vbnc vddo 0 out_off out_off x_off x_off kalvo_buf
Xlso 0 en_off enb_off vccd vdda 0 kalvo_ls
Xbias vbp vbpc vbn vbnc vdda 0 kalvo_bias
Vref vref 0 1.2
Vdd vdda 0 {vdd}
* each buffer's own supply, to read its current
Vddb vddb 0 {vdd}
Vddo vddo 0 {vdd}
Vccd vccd 0 {vccd}
Ven en_buf 0 dc {vccd} pwl(0 {vccd} 20u {vccd} 20.01u 0 80u 0 80.01u {vccd})
Cl vref_buf 0 100p
Clo vref_off 0 100p
.control
* the off buffer's supply current, settled: the operating point (EN_BUF high on the switched one)
op
* (read after the transient as op1.vddo#branch)
tran 5n 160u
let ibuf = -i(vddb)
meas tran vstart find v(vref_buf) at=19.9u
meas tran vfinal find v(vref_buf) at=160u
let okv = (abs(vstart - 1.2) lt 0.1) and (abs(vfinal - 1.2) lt 0.1)
if okv
  echo "op_ok = 1"
* off: the buffer held off, at the operating point
  let off_na = -op1.vddo#branch*1e9
* on: the switched buffer's current at the end
  meas tran ion find ibuf at=160u
  let on_ua = ion*1e6
* VF after the buffer turns off and after it wakes: the filter should not see either edge
  let vfdev = abs(v(xbuf.vf) - 1.2)
  meas tran vfdev_max max vfdev from=20u to=160u
  let vf_kick_mv = vfdev_max*1000
* wake: the last time VREF_BUF is 0.1 % away from its final value, from EN_BUF's rise
  let verr = abs(v(vref_buf) - vfinal)/vfinal
  meas tran twake when verr=1e-3 cross=last from=80u
  let wake_us = (twake - 80u)*1e6
  print off_na on_ua vf_kick_mv wake_us
else
  echo "op_ok = 0"
end
.endc
.end
