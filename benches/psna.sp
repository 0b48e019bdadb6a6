* Kalvo bench psna: closed-loop supply-noise attenuation VREF/VDDA, VDDA ac 1, test mode off
* Figures: psna_dc_db (1 Hz), psna_100k_db, psna_10meg_db, only when the operating point is the
* working one (VREF within 100 mV of 1.2 V, start-up off).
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
* The buffer on (EN_BUF high), VREF_BUF at its nominal load of 100 pF.
Ven en_buf 0 {vccd}
Cload vref 0 2p
Rpin tpin 0 10meg
Cpin tpin 0 10p
Cbuf vref_buf 0 100p
.control
* One analysis only: d_cosim runs the controller's Icarus simulation once in an ngspice run. The
* AC analysis keeps its operating point (keepopinfo), which is checked before any figure.
option keepopinfo
ac dec 20 1 100meg
let vr = op1.v(vref)
let vsx = op1.v(xdut.xopen.xana.xsu.sx)
let ok = (abs(vr - 1.2) lt 0.1) and (vsx lt 0.5)
setplot ac1
if ok
  echo "op_ok = 1"
  let psna = db(v(vref))
  meas ac psna_dc_db find psna at=1
  meas ac psna_100k_db find psna at=100k
  meas ac psna_10meg_db find psna at=10meg
  let pre = real(v(vref))
  let pim = imag(v(vref))
  wrdata psna_table.txt pre pim
else
  echo "op_ok = 0"
end
.endc
.end
