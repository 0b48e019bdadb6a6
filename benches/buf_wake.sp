* Kalvo bench buf_wake: kalvo_buf waking from its off state, with kalvo_bias and kalvo_ls for EN
* VREF is an ideal 1.2 V and VF sits at VREF, as the filter keeps it while the buffer is off. The
* buffer runs on its own supply source. EN_BUF (VCCD level) is high, falls at 20 us (off), rises
* at 80 us (wake); CL 100 pF. Figures: off_na, the buffer's current from VDDA at 75 us (off,
* settled); wake_us, the time from EN_BUF's rise until VREF_BUF stays within 0.1 % of its final
* value (at 160 us); on_ua, the buffer's current when on (at 160 us); printed only when VREF_BUF
* is within 100 mV of 1.2 V at the start and the end.
.param vdd=3.3 vccd=1.8
Xbuf vref vref_buf en enb vbp vbn vddb 0 out out x x kalvo_buf
Xbias vbp vbpc vbn vbnc vdda 0 kalvo_bias
Xls en_buf en enb vccd vdda 0 kalvo_ls
Vref vref 0 1.2
Vdd vdda 0 {vdd}
* the buffer's own supply, to read its current
Vddb vddb 0 {vdd}
Vccd vccd 0 {vccd}
Ven en_buf 0 dc {vccd} pwl(0 {vccd} 20u {vccd} 20.01u 0 80u 0 80.01u {vccd})
Cl vref_buf 0 100p
.control
tran 5n 160u
let ibuf = -i(vddb)
meas tran vstart find v(vref_buf) at=19.9u
meas tran vfinal find v(vref_buf) at=160u
meas tran voff find v(vref_buf) at=75u
let okv = (abs(vstart - 1.2) lt 0.1) and (abs(vfinal - 1.2) lt 0.1)
if okv
  echo "op_ok = 1"
* off: the buffer's current from its supply, 55 us after EN_BUF fell
  meas tran ioff find ibuf at=75u
  let off_na = ioff*1e9
* on: the buffer's current at the end
  meas tran ion find ibuf at=160u
  let on_ua = ion*1e6
* wake: the last time VREF_BUF is 0.1 % away from its final value, from EN_BUF's rise
  let verr = abs(v(vref_buf) - vfinal)/vfinal
  meas tran twake when verr=1e-3 cross=last from=80u
  let wake_us = (twake - 80u)*1e6
  let voff_mv = voff*1000
  print off_na on_ua voff_mv wake_us
else
  echo "op_ok = 0"
end
.endc
.end
