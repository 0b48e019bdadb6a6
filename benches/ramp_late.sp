* Kalvo bench ramp_late: VDDA from 0 to full in 10 us, VCCD only 100 us later [F9, L5]
* The fuse code is -5 (bits 1011), driven by fuse outputs on VCCD, so it reads 0 until VCCD is up.
* With VCCD absent the level shifters hold out = 0, out_b = VDDA: no route, code 0, so VREF first
* settles to its untrimmed value, then to its trimmed value once VCCD brings the code. The
* behaviour (datasheet, Power-up): the trim holds from VCCD's arrival; VREF settles within 20 us
* of VDDA to the untrimmed value, and within 20 us of VCCD to the trimmed value.
* Figures: settle_err_pct (VREF at 30 us, 20 us after the VDDA ramp, against 100 us, the untrimmed
* value it holds until VCCD arrives), trim_settle_err_pct (VREF at 130 us, 20 us after VCCD is
* up, against 400 us), trim_step_mv (VREF at 400 us less VREF at 100 us: the code arrived),
* tpin_max_mv (largest |TPIN| into 10 MOhm before VCCD arrives: the pin stays undriven), vref_mv.
.param vdd=3.3 vccd=1.8
.include ../spice/kalvo.spice
Xdut vdda 0 vccd vref tpin vccd vccd 0 vccd rst_n 0 0 vref_buf vccd kalvo
Vdd vdda 0 pwl(0 0 10u {vdd})
Vccd vccd 0 pwl(0 0 100u 0 110u {vccd})
Vrst rst_n 0 pwl(0 0 112u 0 112.1u {vccd})
Cload vref 0 2p
Rpin tpin 0 10meg
Cpin tpin 0 10p
* EN_BUF on VCCD: the buffer wakes with the logic supply.
Cbuf vref_buf 0 100p
.control
save v(vref) v(tpin)
tran 20n 400u
meas tran v30 find v(vref) at=30u
meas tran v100 find v(vref) at=100u
meas tran v130 find v(vref) at=130u
meas tran v400 find v(vref) at=400u
meas tran tpmax max v(tpin) from=0 to=100u
meas tran tpmin min v(tpin) from=0 to=100u
let settle_err_pct = abs(v30 - v100)/v100*100
let trim_settle_err_pct = abs(v130 - v400)/v400*100
let trim_step_mv = 1000*(v400 - v100)
let tpin_max_mv = 1000*tpmax
if -tpmin gt tpmax
  let tpin_max_mv = -1000*tpmin
end
let vref_mv = v400*1000
print settle_err_pct trim_settle_err_pct trim_step_mv tpin_max_mv vref_mv
.endc
.end
