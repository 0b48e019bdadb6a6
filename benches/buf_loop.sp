* Kalvo bench buf_loop: loop gains of kalvo_buf, each loop broken, with kalvo_bias and an ideal VREF
* Outer loop broken at OUT/GATE (the OTA's output and the native follower's gate), local loop of the
* output stage at X/XG (the follower's drain and the shunt PMOS's gate): 1 GH closes each break at
* DC, 1 F injects the test signal; T = -v(side before the break)/v(side after). Each loop at CL
* 20 pF and 1 nF, the other loop closed. Figures: each case's unity gain (Hz) and phase margin
* (deg), and buf_pm_deg, the worst margin; printed only when every VREF_BUF is within 100 mV of 1.2 V.
.param vdd=3.3
Xbias vbp vbpc vbn vbnc vdda 0 kalvo_bias
Vref vref 0 1.2
Ven en 0 {vdd}
Venb enb 0 0
Vdd vdda 0 {vdd}
* Outer loop, 20 pF and 1 nF
Xo1 vref vb_o1 en enb vbp vbpc vbn vbnc vdda 0 out_o1 gate_o1 x_o1 x_o1 kalvo_buf
Lo1 out_o1 gate_o1 1G
Co1 gate_o1 inj_o1 1
Vo1 inj_o1 0 dc 0 ac 1
Clo1 vb_o1 0 20p
Xo2 vref vb_o2 en enb vbp vbpc vbn vbnc vdda 0 out_o2 gate_o2 x_o2 x_o2 kalvo_buf
Lo2 out_o2 gate_o2 1G
Co2 gate_o2 inj_o2 1
Vo2 inj_o2 0 dc 0 ac 1
Clo2 vb_o2 0 1n
* Local loop, 20 pF and 1 nF
Xl1 vref vb_l1 en enb vbp vbpc vbn vbnc vdda 0 out_l1 out_l1 x_l1 xg_l1 kalvo_buf
Ll1 x_l1 xg_l1 1G
Cl1 xg_l1 inj_l1 1
Vl1 inj_l1 0 dc 0 ac 1
Cll1 vb_l1 0 20p
Xl2 vref vb_l2 en enb vbp vbpc vbn vbnc vdda 0 out_l2 out_l2 x_l2 xg_l2 kalvo_buf
Ll2 x_l2 xg_l2 1G
Cl2 xg_l2 inj_l2 1
Vl2 inj_l2 0 dc 0 ac 1
Cll2 vb_l2 0 1n
.control
option keepopinfo
ac dec 40 1 1g
let okv = (abs(op1.v(vb_o1) - 1.2) lt 0.1) and (abs(op1.v(vb_o2) - 1.2) lt 0.1)
let okv = okv and (abs(op1.v(vb_l1) - 1.2) lt 0.1) and (abs(op1.v(vb_l2) - 1.2) lt 0.1)
setplot ac1
if okv
  echo "op_ok = 1"
  let to1 = -v(out_o1)/v(gate_o1)
  let to2 = -v(out_o2)/v(gate_o2)
  let tl1 = -v(x_l1)/v(xg_l1)
  let tl2 = -v(x_l2)/v(xg_l2)
  let to1db = db(to1)
  let to2db = db(to2)
  let tl1db = db(tl1)
  let tl2db = db(tl2)
  let po1 = 180 + 180/pi*cph(to1)
  let po2 = 180 + 180/pi*cph(to2)
  let pl1 = 180 + 180/pi*cph(tl1)
  let pl2 = 180 + 180/pi*cph(tl2)
* outer loop: DC gain, unity gain, margin at 20 pF and 1 nF
  meas ac outer_t0_db find to1db at=1
  meas ac outer_20p_ugf_hz when to1db=0
  meas ac outer_20p_pm_deg find po1 when to1db=0
  meas ac outer_1n_ugf_hz when to2db=0
  meas ac outer_1n_pm_deg find po2 when to2db=0
* local loop of the output stage
  meas ac local_t0_db find tl1db at=1
  meas ac local_20p_ugf_hz when tl1db=0
  meas ac local_20p_pm_deg find pl1 when tl1db=0
  meas ac local_1n_ugf_hz when tl2db=0
  meas ac local_1n_pm_deg find pl2 when tl2db=0
  let buf_pm_deg = outer_20p_pm_deg
  if outer_1n_pm_deg lt buf_pm_deg
    let buf_pm_deg = outer_1n_pm_deg
  end
  if local_20p_pm_deg lt buf_pm_deg
    let buf_pm_deg = local_20p_pm_deg
  end
  if local_1n_pm_deg lt buf_pm_deg
    let buf_pm_deg = local_1n_pm_deg
  end
  print buf_pm_deg
else
  echo "op_ok = 0"
end
.endc
.end
