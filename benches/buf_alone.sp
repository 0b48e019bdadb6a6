* Kalvo bench buf_alone: kalvo_buf by itself, with an ideal VREF and ideal bias (signoff/kalvo_buf.toml)
* VREF is an ideal 1.2 V, so VF, behind RF and CF, is ideal at DC; EN is driven high and ENB low.
* Bias as kalvo_bias gives it: ideal sources of ibias into diode-connected kit devices of its sizes,
* PMOS 8/4 (vbp, its MP1), PMOS 2/4 (vbpc, its MP4), NMOS 2/4 (vbn, its MN1) and NMOS 0.42/8 (vbnc,
* its MN3; kalvo_buf leaves VBNC unused). ibias is the configuration's, for each corner: kalvo_bias
* alone carries 2.47, 2.54 and 2.51 uA in MP1, MP4 and MN1 at tt, 1.69 to 1.70 uA at ss_cold and
* 3.87 to 3.99 uA at ff_hot (its beta multiplier follows the resistor corner; ngspice op of its
* schematic on commit 183cf61), so ibias is 2.5, 1.7 and 3.9 uA.
* Figures: dc_mv = VREF_BUF - VF at DC, CL 100 pF, no load; load_step_mv, the largest excursion of
* VREF_BUF from its value before each edge of a 0 -> 20 uA -> 0 sourced load (10 ns edges), as the
* whole IP's buf_load. Printed only when VREF_BUF is within 100 mV of 1.2 V.
.param vdd=3.3 ibias=2.5u
* The leaf with its loop ports joined, as kalvo_ana joins them (OUT to GATE, X to XG).
Xbuf vref vref_buf en enb vbp vbpc vbn vbnc vdda 0 out out x x kalvo_buf
Vref vref 0 1.2
Ven en 0 {vdd}
Venb enb 0 0
Vdd vdda 0 {vdd}
XBP vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Ibp vbp 0 {ibias}
XBPC vbpc vbpc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Ibpc vbpc 0 {ibias}
XBN vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Ibn vdda vbn {ibias}
XBNC vbnc vbnc 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
Ibnc vdda vbnc {ibias}
* The load: 0 until 20 us, 20 uA from 20.01 us, back to 0 from 40 to 40.01 us.
Il vref_buf 0 dc 0 pwl(0 0 20u 0 20.01u 20u 40u 20u 40.01u 0)
Cl vref_buf 0 100p
.control
op
let vb = v(vref_buf)
if abs(vb - 1.2) lt 0.1
  echo "op_ok = 1"
* VREF_BUF - VF at DC (mV)
  let dc_mv = (v(vref_buf) - v(xbuf.vf))*1000
  print dc_mv
  tran 2n 60u
  meas tran vpre1 find v(vref_buf) at=19.99u
  meas tran vlow1 min v(vref_buf) from=20u to=39.99u
  meas tran vpre2 find v(vref_buf) at=39.99u
  meas tran vhigh2 max v(vref_buf) from=40u to=60u
* the excursion on each edge, from the value before it (mV); load_step_mv the larger
  let exc1 = (vpre1 - vlow1)*1000
  let exc2 = (vhigh2 - vpre2)*1000
  let load_step_mv = exc1
  if exc2 gt exc1
    let load_step_mv = exc2
  end
  print exc1 exc2 load_step_mv
else
  echo "op_ok = 0"
end
.endc
.end
