* Kalvo bench loop: loop gain T(s) broken at OUT/GATE, and the open-loop supply gain h(s)
* T: GATE fed from OUT through 1 GH (closed at DC, open in AC), the test signal enters GATE through
* 1 F; T = -v(OUT)/v(GATE). Case 1: test mode off (controller held in reset). Case 2: VREF routed to
* the loaded pin (10 MOhm || 10 pF): the analog IP with its level-shifter inputs forced to route
* VREF, since an AC analysis cannot first clock the controller into that state.
* d_cosim can run the controller's Icarus simulation only once in an ngspice run, so only case 1
* carries the controller; cases 2 and 3 force the level-shifter inputs (case 3 to the controller's
* reset values: no route, code 0, as in case 1).
* h: VREF/VDDA with INP and INN held at their operating values (1 GH from A and SNS, 1 F to VSS),
* so that closed-loop PSNA = h/(1 + T) [Giustolisi and Palumbo, Section IV, equation (24)].
* Case 4: the closed loop in the same deck (level-shifter inputs at the reset values, as case 3),
* VDDA ac 1 on its own supply: the transistors' PSNA, set against h/(1 + T) from cases 1 and 3.
* psna_match_db is the largest |closed-loop PSNA - h/(1 + T)| in dB from 1 Hz to 1 MHz: a supply
* path that the h bench cannot see (the trim selector's switches, design review L3) shows there.
* headroom_mv is the least VDS - VDSAT over the current sources and cascodes of kalvo_bias,
* kalvo_amp and kalvo_buf in case 1 (EN_BUF high), with a line naming the device [R2]; the script
* benches/headroom.py selects the devices by a rule a block (their gate nets) and reads their op.
* Figures: t0_db, ugf_hz, pm_deg (worse of the two cases), pm_off_deg, pm_routed_deg, h0_db,
* h100k_db, psna_match_db, headroom_mv; printed only when every operating point is the working one.
.param vdd=3.3 vccd=1.8
.include ../spice/kalvo.spice
* Case 1: whole IP, loop broken at OUT/GATE.
X1 vdda 0 vccd vref1 tpin1 0 0 0 0 0 0 0 a1 a1 sns1 sns1 out1 gate1 vbuf1 vccd kalvo_open
Cb1 vbuf1 0 100p
L1 out1 gate1 1G
C1 gate1 inj1 1
Vinj1 inj1 0 dc 0 ac 1
Cl1 vref1 0 2p
Rp1 tpin1 0 10meg
Cp1 tpin1 0 10p
* Case 2: VREF routed to the loaded pin.
X2 vdda 0 vccd vref2 tpin2 vccd 0 0 0 0 0 0 a2 a2 sns2 sns2 out2 gate2 0 vccd vbuf2 kalvo_ana
Cb2 vbuf2 0 100p
L2 out2 gate2 1G
C2 gate2 inj2 1
Vinj2 inj2 0 dc 0 ac 1
Cl2 vref2 0 2p
Rp2 tpin2 0 10meg
Cp2 tpin2 0 10p
* h(s): loop closed at OUT/GATE, OTA inputs held, level-shifter inputs at the reset values.
X3 vddh 0 vccd vref3 tpin3 0 0 0 0 0 0 0 a3 inp3 sns3 inn3 out3 out3 0 vccd vbuf3 kalvo_ana
Cb3 vbuf3 0 100p
Lh1 a3 inp3 1G
Ch1 inp3 0 1
Lh2 sns3 inn3 1G
Ch2 inn3 0 1
Cl3 vref3 0 2p
Rp3 tpin3 0 10meg
Cp3 tpin3 0 10p
* Case 4: closed loop, supply with ac 1.
X4 vddc 0 vccd vref4 tpin4 0 0 0 0 0 0 0 a4 a4 sns4 sns4 out4 out4 0 vccd vbuf4 kalvo_ana
Cb4 vbuf4 0 100p
Cl4 vref4 0 2p
Rp4 tpin4 0 10meg
Cp4 tpin4 0 10p
Vdd vdda 0 dc {vdd}
Vddc vddc 0 dc {vdd} ac 1
Vddh vddh 0 dc {vdd} ac 1
Vccd vccd 0 {vccd}
* A guess for the operating point: VREF_BUF at 1.2 V in each case. Without it Newton, gmin and
* source stepping all fail at ff, 2.7 V, -20 C with res and cap high; a guess of VREF instead fails
* at ss, 2.7 V, -20 C with res and cap low. The transient fallback can not serve this deck: its
* 1 GH and 1 F hold the breaks open in a transient (design note "Operating points and AC with the
* buffered output"). The check below still judges the point found.
.nodeset v(vbuf1)=1.2 v(vbuf2)=1.2 v(vbuf3)=1.2 v(vbuf4)=1.2
.control
* One analysis only: d_cosim runs the controller's Icarus simulation once in an ngspice run. The
* AC analysis keeps its operating point (keepopinfo), which is checked before any figure.
option keepopinfo
ac dec 40 1 1g
let ok1 = (abs(op1.v(vref1) - 1.2) lt 0.1) and (op1.v(x1.xana.xsu.sx) lt 0.5)
let ok2 = (abs(op1.v(vref2) - 1.2) lt 0.1) and (op1.v(x2.xsu.sx) lt 0.5)
let ok3 = (abs(op1.v(vref3) - 1.2) lt 0.1) and (op1.v(x3.xsu.sx) lt 0.5)
let ok4 = (abs(op1.v(vref4) - 1.2) lt 0.1) and (op1.v(x4.xsu.sx) lt 0.5)
setplot ac1
if ok1 and ok2 and ok3 and ok4
  echo "op_ok = 1"
  let t1 = -v(out1)/v(gate1)
  let t2 = -v(out2)/v(gate2)
  let t1db = db(t1)
  let t2db = db(t2)
  let ph1 = 180 + 180/pi*cph(t1)
  let ph2 = 180 + 180/pi*cph(t2)
  let hdb = db(v(vref3))
  meas ac t0_db find t1db at=1
  meas ac ugf_hz when t1db=0
  meas ac pm_off_deg find ph1 when t1db=0
  meas ac ugf_routed_hz when t2db=0
  meas ac pm_routed_deg find ph2 when t2db=0
  meas ac t100k_db find t1db at=100k
  meas ac h0_db find hdb at=1
  meas ac h100k_db find hdb at=100k
  let t1re = real(t1)
  let t1im = imag(t1)
  let hre = real(v(vref3))
  let him = imag(v(vref3))
  wrdata loop_table.txt t1re t1im hre him
* 40 points a decade from 1 Hz: index 240 is 1 MHz.
  let pclosed = db(v(vref4))
  let pmodel = db(v(vref3)/(1 + t1))
  let pdiff = abs(pclosed - pmodel)
  let pdiff6 = pdiff[0,240]
  let psna_match_db = vecmax(pdiff6)
  print psna_match_db
  let pm_deg = pm_off_deg
  if pm_routed_deg lt pm_off_deg
    let pm_deg = pm_routed_deg
  end
  print pm_deg
* Bias headroom in case 1: the script writes the probe of the selected devices, then reads it.
  shell python3 $ROOT/benches/headroom.py probe x1 headroom_probe.cir headroom_op.txt
  source headroom_probe.cir
  shell python3 $ROOT/benches/headroom.py report x1 headroom_op.txt
else
  echo "op_ok = 0"
end
.endc
.end
