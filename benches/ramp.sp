* Kalvo bench ramp: VDDA and VCCD from 0 to full in 10 us, RST_N low until VCCD is up
* The whole IP with the controller in Icarus. Figures: settle_err_pct (VREF at 30 us, 20 us after
* the ramp, against 300 us), bias_err_pct (the bias generator's current, read as the voltage on
* its source resistor, at 30 us against 300 us) [F8], idd_ua (current from both supplies, mean of
* 250-300 us), inj_na (the start-up injector's current from VDDA, mean of 250-300 us), vref_mv.
* The fuse code is -5 (bits 1011, the fuse outputs on VCCD), not the unblown 0 that the level
* shifters also give with VCCD absent, so that the settling counts the trim's arrival too (design
* review, L5). The run writes ramp_table.txt (VREF against time) for the datasheet.
.param vdd=3.3 vccd=1.8
.include ../spice/kalvo.spice
Xdut vdda 0 vccd vref tpin vccd vccd 0 vccd rst_n 0 0 kalvo
Vdd vdda 0 pwl(0 0 10u {vdd})
Vccd vccd 0 pwl(0 0 10u {vccd})
Vrst rst_n 0 pwl(0 0 12u 0 12.1u {vccd})
Cload vref 0 2p
Rpin tpin 0 10meg
Cpin tpin 0 10p
.control
save v(vref) v(xdut.xopen.xana.xbias.rs_top) i(vdd) i(vccd) i(v.xdut.xopen.xana.visu)
tran 20n 300u
meas tran v30 find v(vref) at=30u
meas tran v300 find v(vref) at=300u
meas tran b30 find v(xdut.xopen.xana.xbias.rs_top) at=30u
meas tran b300 find v(xdut.xopen.xana.xbias.rs_top) at=300u
meas tran idd_avg avg i(vdd) from=250u to=300u
meas tran iccd_avg avg i(vccd) from=250u to=300u
meas tran inj_avg avg i(v.xdut.xopen.xana.visu) from=250u to=300u
let settle_err_pct = abs(v30 - v300)/v300*100
let bias_err_pct = abs(b30 - b300)/b300*100
let idd_ua = -(idd_avg + iccd_avg)*1e6
let inj_na = inj_avg*1e9
let vref_mv = v300*1000
print settle_err_pct bias_err_pct idd_ua inj_na vref_mv
* VREF against time for the datasheet's start-up plot (a table in the run folder, every 0.5 us).
linearize v(vref)
wrdata ramp_table.txt v(vref)
.endc
.end
