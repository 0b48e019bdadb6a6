* Kalvo bench testmode: the tester's serial key, routes into 10 MOhm || 10 pF, and exits
* The whole IP with the controller in Icarus; the sequence is benches/testmode_stim.inc (generated
* by tools/testmode_stim.py). VREF is routed first, so the pin starts above A [F10].
* Figures: route_err_mv (worst of VREF, VBE1 and VBE2 read on the pin after settling, against
* each node just before test mode) [F7], exit_shift_mv (largest move of VREF from its value before
* test mode, from the exit frame's last TCK edge to 20 us later, worst of pass 1 and pass 2; pass 2
* exits straight from the VREF route) [F11], override_exit_mv (pass 3: move of VREF across an exit
* with a trim override loaded: the override stays [F12]), vbe_exit_move_mv (move of VREF 20 us
* after an exit sent from the VBE1 route, which the controller refuses; second review, case 2),
* err_vref_mv, err_vbe1_mv, err_vbe2_mv.
.param vdd=3.3 vccd=1.8
.include ../spice/kalvo.spice
.include testmode_stim.inc
Xdut vdda 0 vccd vref tpin 0 0 0 0 rst_n tck tdi kalvo
Vdd vdda 0 {vdd}
Vccd vccd 0 {vccd}
Cload vref 0 2p
Rpin tpin 0 10meg
Cpin tpin 0 10p
.control
save v(vref) v(tpin) v(xdut.a) v(xdut.xopen.xana.e2)
tran 50n 1.3m
let t1 = t_entry
meas tran vref0 find v(vref) at=$&t1
meas tran a0 find v(xdut.a) at=$&t1
meas tran e20 find v(xdut.xopen.xana.e2) at=$&t1
let t2 = t_read_vref
meas tran pin_vref find v(tpin) at=$&t2
let t3 = t_read_vbe1
meas tran pin_vbe1 find v(tpin) at=$&t3
let t4 = t_read_vbe2
meas tran pin_vbe2 find v(tpin) at=$&t4
let r1 = t_refused + 20e-6
meas tran vr_refused find v(vref) at=$&r1
meas tran vr_before_refused find v(vref) at=$&t3
let vbe_exit_move_mv = 1000*abs(vr_refused - vr_before_refused)
let x1 = t_exit1
let x1e = t_exit1 + 20e-6
meas tran hi1 max v(vref) from=$&x1 to=$&x1e
meas tran lo1 min v(vref) from=$&x1 to=$&x1e
let x2 = t_exit2
let x2e = t_exit2 + 20e-6
meas tran hi2 max v(vref) from=$&x2 to=$&x2e
meas tran lo2 min v(vref) from=$&x2 to=$&x2e
let b3 = t_before3
meas tran vb3 find v(vref) at=$&b3
let x3e = t_exit3 + 20e-6
meas tran va3 find v(vref) at=$&x3e
let err_vref_mv = 1000*abs(pin_vref - vref0)
let err_vbe1_mv = 1000*abs(pin_vbe1 - a0)
let err_vbe2_mv = 1000*abs(pin_vbe2 - e20)
let route_err_mv = err_vref_mv
if err_vbe1_mv gt route_err_mv
  let route_err_mv = err_vbe1_mv
end
if err_vbe2_mv gt route_err_mv
  let route_err_mv = err_vbe2_mv
end
let exit1_mv = 1000*abs(hi1 - vref0)
if 1000*abs(lo1 - vref0) gt exit1_mv
  let exit1_mv = 1000*abs(lo1 - vref0)
end
let exit2_mv = 1000*abs(hi2 - vref0)
if 1000*abs(lo2 - vref0) gt exit2_mv
  let exit2_mv = 1000*abs(lo2 - vref0)
end
let exit_shift_mv = exit1_mv
if exit2_mv gt exit_shift_mv
  let exit_shift_mv = exit2_mv
end
let override_step_mv = 1000*(vb3 - vref0)
let override_exit_mv = 1000*(va3 - vb3)
print vbe_exit_move_mv err_vref_mv err_vbe1_mv err_vbe2_mv route_err_mv exit1_mv exit2_mv exit_shift_mv override_step_mv override_exit_mv
.endc
.end
