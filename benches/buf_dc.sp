* Kalvo bench buf_dc: DC offset of the buffered output, VREF_BUF - VREF, whole IP
* Fuse code 0, test mode off, EN_BUF high, VREF_BUF loaded by its nominal 100 pF; the
* configuration's reltol (1e-5, about 12 uV on 1.2 V) resolves the row, and a deck's own 1e-6 left
* one mismatch sample without an operating point (design note "buf_dc sample without an operating
* point"). Figure buf_dc_mv (signed, mV), printed only when the operating point is the working one
* (VREF and VREF_BUF within 100 mV of 1.2 V, start-up off).
.param vdd=3.3 vccd=1.8
.include ../spice/kalvo.spice
Xdut vdda 0 vccd vref tpin trim0 trim1 trim2 trim3 rst_n tck tdi vref_buf en_buf kalvo
Vdd vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vrst rst_n 0 0
Vtck tck 0 0
Vtdi tdi 0 0
Ven en_buf 0 {vccd}
Cload vref 0 2p
Rpin tpin 0 10meg
Cpin tpin 0 10p
Cbuf vref_buf 0 100p
.control
op
let vr = v(vref)
let vb = v(vref_buf)
let vsx = v(xdut.xopen.xana.xsu.sx)
let ok = (abs(vr - 1.2) lt 0.1) and (abs(vb - 1.2) lt 0.1) and (vsx lt 0.5)
if ok
  echo "op_ok = 1"
* the buffer's offset at DC: VREF_BUF against the VREF it copies
  let buf_dc_mv = (vb - vr)*1000
  print buf_dc_mv
else
  echo "op_ok = 0"
end
.endc
.end
