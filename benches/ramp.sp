* Kalvo bench ramp: VDDA and VCCD from 0 to full in 10 us, RST_N low until VCCD is up
* The whole IP with the controller in Icarus. Figures: settle_err_pct (VREF at 30 us, 20 us after
* the ramp, against 300 us), bias_err_pct (the bias generator's current, read as the voltage on
* its source resistor, at 30 us against 300 us) [F8], idd_ua (current from both supplies, mean of
* 250-300 us), inj_na (the start-up injector's current from VDDA, mean of 250-300 us: the drain
* currents of its three devices with a source on VDDA, MPU1, MIP and MINJ1, read from the devices
* themselves, so the product holds no ammeter), vref_mv; buf_settle_us (the last time VREF_BUF is
* more than 1 % from its value at 400 us, from t = 0: the filter's charge through RF with the
* buffer on, EN_BUF high from VCCD [X4]) and vref_buf_mv (at 400 us); buf_track_mv, the largest
* |VREF_BUF - VF| from 20 us to 400 us, VF the filtered VREF at the buffer's input: the buffer
* follows its input as the filter charges (design review, R5).
* The fuse code is -5 (bits 1011, the fuse outputs on VCCD), not the unblown 0 that the level
* shifters also give with VCCD absent, so that the settling counts the trim's arrival too (design
* review, L5). The run writes ramp_table.txt (VREF against time) for the datasheet.
.param vdd=3.3 vccd=1.8
.include ../spice/kalvo.spice
Xdut vdda 0 vccd vref tpin vccd vccd 0 vccd rst_n 0 0 vref_buf vccd kalvo
Vdd vdda 0 pwl(0 0 10u {vdd})
Vccd vccd 0 pwl(0 0 10u {vccd})
Vrst rst_n 0 pwl(0 0 12u 0 12.1u {vccd})
Cload vref 0 2p
Rpin tpin 0 10meg
Cpin tpin 0 10p
* EN_BUF high (a fuse-side VCCD level, as the code), VREF_BUF loaded by CL only [X1].
Cbuf vref_buf 0 100p
.control
save v(vref) v(vref_buf) v(xdut.xopen.xana.xbuf.vf) v(xdut.xopen.xana.xbias.rs_top) i(vdd) i(vccd) @m.xdut.xopen.xana.xsu.xmpu1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xopen.xana.xsu.xmip.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xopen.xana.xsu.xminj1.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 20n 400u
meas tran v30 find v(vref) at=30u
meas tran v300 find v(vref) at=300u
meas tran b30 find v(xdut.xopen.xana.xbias.rs_top) at=30u
meas tran b300 find v(xdut.xopen.xana.xbias.rs_top) at=300u
meas tran idd_avg avg i(vdd) from=250u to=300u
meas tran iccd_avg avg i(vccd) from=250u to=300u
* ngspice reports a conducting PMOS's drain current as positive, source to drain.
let isu = (@m.xdut.xopen.xana.xsu.xmpu1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xopen.xana.xsu.xmip.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xopen.xana.xsu.xminj1.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran inj_avg avg isu from=250u to=300u
let settle_err_pct = abs(v30 - v300)/v300*100
let bias_err_pct = abs(b30 - b300)/b300*100
let idd_ua = -(idd_avg + iccd_avg)*1e6
let inj_na = inj_avg*1e9
let vref_mv = v300*1000
meas tran vb400 find v(vref_buf) at=400u
let buf_err = abs(v(vref_buf) - vb400)/vb400
meas tran buf_settle when buf_err=0.01 cross=last
let buf_settle_us = buf_settle*1e6
let vref_buf_mv = vb400*1000
let trk = abs(v(vref_buf) - v(xdut.xopen.xana.xbuf.vf))
meas tran trk_max max trk from=20u to=400u
let buf_track_mv = trk_max*1000
print settle_err_pct bias_err_pct idd_ua inj_na vref_mv buf_settle_us vref_buf_mv buf_track_mv
* VREF and VREF_BUF against time for the datasheet's start-up plot (a table in the run folder).
linearize v(vref) v(vref_buf)
wrdata ramp_table.txt v(vref) v(vref_buf)
.endc
.end
