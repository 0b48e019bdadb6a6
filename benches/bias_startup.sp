* Kalvo bench bias_startup: kalvo_bias alone, its own start-up after a 10 us supply ramp.
* VDDA rises from 0 to the corner's supply in 10 us; the bias lines see about the gate and bypass
* load of the amplifier and the buffer (1 pF each). The branch current is read as the voltage on
* the source resistor RS (RS_TOP), 20 us after the ramp and at 200 us (settled): both at the same
* temperature, so their ratio is the currents' ratio (design review, Y3: the current itself
* follows the resistor's corner, so no absolute window).
* Figures: bias_err_pct = |I(30 us) - I(200 us)| / I(200 us), in %; ibias_ua, the settled current
* through RS at 27 C's sheet (V(RS_TOP) / 13 Ru of about 4.0 kOhm, for the record only).
.param vdd=3.3
Xbias vbp vbpc vbn vbnc vdda 0 kalvo_bias
Cbp vbp vdda 1p
Cbpc vbpc vdda 1p
Cbn vbn 0 1p
Cbnc vbnc 0 1p
Vdd vdda 0 pwl(0 0 10u {vdd})
.control
save v(xbias.rs_top)
tran 10n 200u
meas tran b30 find v(xbias.rs_top) at=30u
meas tran b200 find v(xbias.rs_top) at=200u
* |I(30 us) - I(200 us)| / I(200 us): the start-up's row, at most 5 % [Y3]
let bias_err_pct = abs(b30 - b200)/b200*100
let ibias_ua = b200/(13*4.0k)*1e6
print bias_err_pct ibias_ua
.endc
.end
