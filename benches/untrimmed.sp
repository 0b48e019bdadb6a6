* Kalvo bench untrimmed: VREF at fuse code 0, DC operating point, test mode off
* Prints vref_mv when the operating point is the working one (VREF within 100 mV of 1.2 V, start-up
* off, bias up); otherwise it prints op_ok = 0 and no figure.
.param vdd=3.3 vccd=1.8
.include ../spice/kalvo.spice
Xdut vdda 0 vccd vref tpin trim0 trim1 trim2 trim3 rst_n tck tdi vref_buf en_buf kalvo
Vdd vdda 0 {vdd}
Vccd vccd 0 {vccd}
* Fuse code 0 (unblown), controller held in reset: no route, CODE = TRIM.
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vrst rst_n 0 0
Vtck tck 0 0
Vtdi tdi 0 0
* The buffer on (EN_BUF high), VREF_BUF at its nominal load of 100 pF.
Ven en_buf 0 {vccd}
* Bench load of VREF (the later buffer's input) and the tester's pin load.
Cload vref 0 2p
Rpin tpin 0 10meg
Cpin tpin 0 10p
Cbuf vref_buf 0 100p
.control
op
let vr = v(vref)
let vsx = v(xdut.xopen.xana.xsu.sx)
let ok = (abs(vr - 1.2) lt 0.1) and (vsx lt 0.5)
if ok
  let vref_mv = vr * 1000
  echo "op_ok = 1"
  print vref_mv
else
  echo "op_ok = 0"
end
.endc
.end
