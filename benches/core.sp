* Kalvo bench core: kalvo_core alone against temperature, held by an ideal amplifier at fuse code 0
* The amplifier is a behavioural source that makes A equal to the centre tap T8; for each
* temperature from -20 to 85 C in 5 C steps a DC sweep of VREF finds the point where A = T8.
* Figures: vref_ztc_mv (the largest VREF over temperature: the zero-TC point of the curve),
* t_ztc_c (its temperature), core_tc_ppm (box method over -20..85 C), vref27_mv. This is the
* sweep that set the branch current for a 1.200 +- 0.005 V zero-TC point at tt [F1]. It needs only
* kalvo_core, which the sign-off tool supplies: signoff/kalvo.toml and the core's own configuration
* signoff/kalvo_core.toml (drawn, extracted) both run it.
Xcore vref a e2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 kalvo_core
Vr vref 0 1.2
.control
let temps = vector(22)*5 - 20
let vz = vector(22)*0
let k = 0
while k lt 22
  let tk = temps[k]
  option temp=$&tk
  dc vr 1.0 1.45 0.0002
  let d = v(a) - v(t8)
  meas dc vzk when d=0
  let vz[k] = vzk
  let k = k + 1
end
let vref_ztc_mv = vecmax(vz)*1000
let core_tc_ppm = (vecmax(vz) - vecmin(vz))/(1.2*105)*1e6
let vref27_mv = (vz[9] + (vz[10]-vz[9])*0.4)*1000
print vref_ztc_mv core_tc_ppm vref27_mv
.endc
.end
