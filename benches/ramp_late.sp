* Kalvo bench ramp_late: VDDA from 0 to full in 10 us, VCCD only 100 us later [F9]
* With VCCD absent the level shifters must hold out = 0, out_b = VDDA: no route, code 0. Figures:
* settle_err_pct (VREF at 30 us against 400 us), tpin_max_mv (largest |TPIN| into 10 MOhm before
* VCCD arrives: the pin stays undriven), vref_mv.
.param vdd=3.3 vccd=1.8
.include ../spice/kalvo.spice
Xdut vdda 0 vccd vref tpin 0 0 0 0 rst_n 0 0 kalvo
Vdd vdda 0 pwl(0 0 10u {vdd})
Vccd vccd 0 pwl(0 0 100u 0 110u {vccd})
Vrst rst_n 0 pwl(0 0 112u 0 112.1u {vccd})
Cload vref 0 2p
Rpin tpin 0 10meg
Cpin tpin 0 10p
.control
save v(vref) v(tpin)
tran 20n 400u
meas tran v30 find v(vref) at=30u
meas tran v400 find v(vref) at=400u
meas tran tpmax max v(tpin) from=0 to=100u
meas tran tpmin min v(tpin) from=0 to=100u
let settle_err_pct = abs(v30 - v400)/v400*100
let tpin_max_mv = 1000*tpmax
if -tpmin gt tpmax
  let tpin_max_mv = -1000*tpmin
end
let vref_mv = v400*1000
print settle_err_pct tpin_max_mv vref_mv
.endc
.end
