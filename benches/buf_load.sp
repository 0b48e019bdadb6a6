* Kalvo bench buf_load: kalvo_buf's response to its load, with kalvo_bias and an ideal 1.2 V VREF
* A sourced load current steps 0 -> 20 uA -> 0 (10 ns edges) on VREF_BUF with CL 100 pF, and a DC
* sweep runs the load from 5 uA sunk to 50 uA sourced (design review, R3). Figures: load_step_mv
* (largest excursion from the value before each edge), load_settle_mv (largest |VREF_BUF - final|
* 2 us after each edge), load_dc_mv (VREF_BUF's move over the sweep, peak to peak); for the
* datasheet, sink_ua and source_ua, the largest load sunk and sourced with VREF_BUF within 0.5 mV
* of its unloaded value (DC sweeps to 60 uA sunk and 1 mA sourced). Printed only when VREF_BUF
* is within 100 mV of 1.2 V.
.param vdd=3.3
* The leaf with its loop ports joined, as kalvo_ana joins them; EN high (ENB low).
Xbuf vref vref_buf en enb vbp vbpc vbn vbnc vdda 0 out out x x kalvo_buf
Xbias vbp vbpc vbn vbnc vdda 0 kalvo_bias
Vref vref 0 1.2
Ven en 0 {vdd}
Venb enb 0 0
Vdd vdda 0 {vdd}
* The load: 0 until 20 us, 20 uA from 20.01 us, back to 0 from 40 to 40.01 us.
Il vref_buf 0 dc 0 pwl(0 0 20u 0 20.01u 20u 40u 20u 40.01u 0)
Cl vref_buf 0 100p
.control
op
let vb = v(vref_buf)
if abs(vb - 1.2) lt 0.1
  echo "op_ok = 1"
* DC: VREF_BUF while the load goes from 5 uA sunk (negative) to 50 uA sourced
  dc il -5u 50u 0.5u
  let load_dc_mv = (vecmax(v(vref_buf)) - vecmin(v(vref_buf)))*1000
  print load_dc_mv
* The limits: from no load, sinking, then sourcing, until VREF_BUF moves by 0.5 mV
  dc il 0 -60u -0.25u
* (each prints the sweep's end when VREF_BUF holds over the whole sweep)
  let vs0 = v(vref_buf)[0]
  let dvs = abs(v(vref_buf) - vs0)
  let sink_ua = 60
  if vecmax(dvs) gt 5e-4
    meas dc isink when dvs=5e-4 cross=1
    let sink_ua = -isink*1e6
  end
  print sink_ua
  dc il 0 1m 5u
  let vo0 = v(vref_buf)[0]
  let dvo = abs(v(vref_buf) - vo0)
  let source_ua = 1000
  if vecmax(dvo) gt 5e-4
    meas dc isource when dvo=5e-4 cross=1
    let source_ua = isource*1e6
  end
  print source_ua
* Transient: the step down (load on) and up (load off), each against the value before its edge
  tran 2n 60u
* the datasheet's load-step plot: VREF_BUF against time
  wrdata load_table.txt v(vref_buf)
  meas tran vpre1 find v(vref_buf) at=19.99u
  meas tran vlow1 min v(vref_buf) from=20u to=39.99u
  meas tran vpre2 find v(vref_buf) at=39.99u
  meas tran vhigh2 max v(vref_buf) from=40u to=60u
  meas tran vend2 find v(vref_buf) at=60u
  meas tran vset1 find v(vref_buf) at=22u
  meas tran vset2 find v(vref_buf) at=42u
* final of each edge: the value just before the next edge, and at the end
  let exc1 = (vpre1 - vlow1)*1000
  let exc2 = (vhigh2 - vpre2)*1000
  let load_step_mv = exc1
  if exc2 gt exc1
    let load_step_mv = exc2
  end
  let set1 = abs(vset1 - vpre2)*1000
  let set2 = abs(vset2 - vend2)*1000
  let load_settle_mv = set1
  if set2 gt set1
    let load_settle_mv = set2
  end
  print exc1 exc2 load_step_mv set1 set2 load_settle_mv
else
  echo "op_ok = 0"
end
.endc
.end
