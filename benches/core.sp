* Kalvo bench core: kalvo_core alone against temperature, held by an ideal amplifier
* The amplifier is ideal: for each temperature from -20 to 85 C in 5 C steps one DC sweep of VREF
* finds, for the taps T0 (code -8), T8 (code 0) and T15 (code +7), the VREF at which A equals the
* tap. Each tap gives a curve VREF(T); its best straight line over -20..85 C has a slope, which
* rises with the tap. The zero-TC VREF is VREF at 27 C on the curve whose best line is flat,
* interpolated between the two taps whose slopes bracket zero: trimmed to it at 27 C, the core
* alone has no slope. Its distance from 1.200 V is the slope that a trim to 1.200 V leaves.
* Figures:
*   vref_ztc_mv   the zero-TC VREF at 27 C (row core_zero_tc at tt [F1]; printed at every corner)
*   slope0_uvk    the best line's slope at code 0
*   bow0_mv       the code-0 curve less its best line, peak to peak: the core's own curvature
*   core_tc_ppm   box TC of the code-0 curve; vref27_mv its VREF at 27 C
* It needs only kalvo_core, which the sign-off tool supplies: signoff/kalvo.toml and the core's
* own configuration signoff/kalvo_core.toml (drawn, extracted) both run it.
Xcore vref a e2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 kalvo_core
Vr vref 0 1.2
.control
let nt = 22
let temps = vector(nt)*5 - 20
let v0 = vector(nt)*0
let v8 = vector(nt)*0
let v15 = vector(nt)*0
let k = 0
while k lt nt
  let tk = temps[k]
  option temp=$&tk
  dc vr 1.0 1.45 0.0002
  let d0 = v(a) - v(t0)
  let d8 = v(a) - v(t8)
  let d15 = v(a) - v(t15)
  meas dc vz0 when d0=0
  meas dc vz8 when d8=0
  meas dc vz15 when d15=0
  let v0[k] = vz0
  let v8[k] = vz8
  let v15[k] = vz15
  let k = k + 1
end
* Best straight lines: slope = sum((T - Tm)(V - Vm)) / sum((T - Tm)^2), in V/K.
let tm = mean(temps)
let den = mean((temps - tm)*(temps - tm))
let s0 = mean((temps - tm)*(v0 - mean(v0)))/den
let s8 = mean((temps - tm)*(v8 - mean(v8)))/den
let s15 = mean((temps - tm)*(v15 - mean(v15)))/den
* VREF at 27 C: 40 % of the way from 25 to 30 C.
let a0 = v0[9] + 0.4*(v0[10] - v0[9])
let a8 = v8[9] + 0.4*(v8[10] - v8[9])
let a15 = v15[9] + 0.4*(v15[10] - v15[9])
* The zero-TC VREF between the two taps whose slopes bracket zero (beyond the span: the nearer pair,
* extended).
if s8 gt 0
  let vref_ztc_mv = (a0 + (a8 - a0)*(0 - s0)/(s8 - s0))*1000
else
  let vref_ztc_mv = (a8 + (a15 - a8)*(0 - s8)/(s15 - s8))*1000
end
let slope0_uvk = s8*1e6
let fit0 = mean(v8) + s8*(temps - tm)
let bow0_mv = (vecmax(v8 - fit0) - vecmin(v8 - fit0))*1000
let core_tc_ppm = (vecmax(v8) - vecmin(v8))/(1.2*105)*1e6
let vref27_mv = a8*1000
print vref_ztc_mv slope0_uvk bow0_mv core_tc_ppm vref27_mv
.endc
.end
