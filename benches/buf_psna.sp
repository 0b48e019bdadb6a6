* Kalvo bench buf_psna: supply-noise attenuation of the buffered output, VREF_BUF/VDDA, whole IP
* VDDA ac 1, fuse code 0, test mode off, EN_BUF high, VREF_BUF loaded by its nominal 100 pF. Figures:
* buf_psna_dc_db (1 Hz) and buf_psna_max_db (the worst from 1 kHz to 10 MHz), printed only when the
* operating point is the working one (VREF and VREF_BUF within 100 mV of 1.2 V, start-up off).
.param vdd=3.3 vccd=1.8
.include ../spice/kalvo.spice
Xdut vdda 0 vccd vref tpin trim0 trim1 trim2 trim3 rst_n tck tdi vref_buf en_buf kalvo
Vdd vdda 0 dc {vdd} ac 1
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
* One analysis only: d_cosim runs the controller's Icarus simulation once in an ngspice run. The
* AC analysis keeps its operating point (keepopinfo), which is checked before any figure.
option keepopinfo
ac dec 20 1 10meg
let vr = op1.v(vref)
let vb = op1.v(vref_buf)
let vsx = op1.v(xdut.xopen.xana.xsu.sx)
let ok = (abs(vr - 1.2) lt 0.1) and (abs(vb - 1.2) lt 0.1) and (vsx lt 0.5)
setplot ac1
if ok
  echo "op_ok = 1"
  let psnab = db(v(vref_buf))
  meas ac buf_psna_dc_db find psnab at=1
* 20 points a decade from 1 Hz: index 60 is 1 kHz, the last is 10 MHz
  let psnab_hf = psnab[60,length(psnab)-1]
  let buf_psna_max_db = vecmax(psnab_hf)
  print buf_psna_max_db
else
  echo "op_ok = 0"
end
.endc
.end
