* Kalvo bench testmode: the tester's serial key, routes into 10 MOhm || 10 pF, and exits
* The whole IP with the controller in Icarus; the sequence is benches/testmode_stim.inc (generated
* by tools/testmode_stim.py). VREF is routed first, so the pin starts above A [F10].
* Every exit is judged against VREF before test mode, read with no route, never against a reading
* that carries the pin's load (design review, L6).
* Figures: route_err_mv (worst of VREF, VBE1 and VBE2 read on the pin after settling, against
* each node just before test mode) [F7]; exit_shift_mv (largest move of VREF from its value before
* test mode, from the exit frame's last TCK edge to 20 us later, worst of passes 1, 2 and 4; pass 2
* exits straight from the VREF route; with pass 4's exit from the VREF_BUF route) [F11]; vbe_exit_vref_mv (pass 1: largest |VREF - its value
* before test mode| from 20 us to 60 us after an exit sent on the VBE1 route, which the controller
* answers by routing VREF) and vbe_exit_pin_mv (|TPIN - VREF before test mode| 60 us after that
* exit: the pin carries VREF, the die stays in test mode) (L6); override_exit_mv (pass 3: largest
* move of VREF, from the exit frame's last edge to 20 us later, against VREF at the override's
* code read before pass 3 routed VREF, with no route: the override stays [F12]) and
* override_step_mv (that VREF less VREF before test mode: one trim step); vref_on_vbe1_mv (VREF
* less its value before test mode while VBE1 is routed: the pin's load on A); err_vref_mv,
* err_vbe1_mv, err_vbe2_mv. Pass 4 routes VREF_BUF and exits from that route: err_vbuf_mv
* (VREF_BUF read on the pin against VREF_BUF with no route, 50 us before pass 4's key) and exit4_mv
* (VREF's largest move from the exit frame's last edge to 20 us later, against VREF at the same
* time), which exit_shift_mv takes too. Pass 5 (design review, Y6): EN_BUF falls, then route 4 with
* the buffer off, then VBE1, then an exit sent on VBE1. route4_off_pin_mv: the pin's largest move
* under route 4 beyond its own decay into 10 MOhm || 10 pF (100 us) from its value as the route
* closes, so that a pin pulled to the held-down VREF_BUF shows and an undriven one reads ~0;
* err5_vbe1_mv (joins route_err_mv) and the exit's figures (join vbe_exit_vref_mv and
* vbe_exit_pin_mv) are against A and VREF read before pass 5's key, with the buffer off.
* idd_on_ua and idd_off_ua: the current from both supplies out of test mode, mean of the 20 us
* before the first key (buffer on) and before pass 5's key (buffer off, 40 us after EN_BUF fell),
* for the datasheet's supply current over the range (design review, R4).
.param vdd=3.3 vccd=1.8
.include ../spice/kalvo.spice
.include testmode_stim.inc
Xdut vdda 0 vccd vref tpin 0 0 0 0 rst_n tck tdi vref_buf en_buf kalvo
Vdd vdda 0 {vdd}
Vccd vccd 0 {vccd}
Cload vref 0 2p
Rpin tpin 0 10meg
Cpin tpin 0 10p
* The buffer on (EN_BUF on VCCD) until pass 5, VREF_BUF at its nominal load.
Ven en_buf 0 pwl(0 {vccd} {t_en_off} {vccd} {t_en_off + 10n} 0)
Cbuf vref_buf 0 100p
.control
save v(vref) v(tpin) v(xdut.a) v(xdut.xopen.xana.e2) v(vref_buf) i(vdd) i(vccd)
let tstop = t_stop
tran 50n $&tstop
let t1 = t_entry
meas tran vref0 find v(vref) at=$&t1
meas tran a0 find v(xdut.a) at=$&t1
meas tran e20 find v(xdut.xopen.xana.e2) at=$&t1
let t2 = t_read_vref
meas tran pin_vref find v(tpin) at=$&t2
let t3 = t_read_vbe1
meas tran pin_vbe1 find v(tpin) at=$&t3
meas tran vr_vbe1 find v(vref) at=$&t3
let vref_on_vbe1_mv = 1000*(vr_vbe1 - vref0)
let t4 = t_read_vbe2
meas tran pin_vbe2 find v(tpin) at=$&t4
let r1 = t_vbe_exit + 20e-6
let r2 = t_vbe_exit + 60e-6
meas tran hiv max v(vref) from=$&r1 to=$&r2
meas tran lov min v(vref) from=$&r1 to=$&r2
meas tran pin_vbe_exit find v(tpin) at=$&r2
let vbe_exit_vref_mv = 1000*abs(hiv - vref0)
if 1000*abs(lov - vref0) gt vbe_exit_vref_mv
  let vbe_exit_vref_mv = 1000*abs(lov - vref0)
end
let vbe_exit_pin_mv = 1000*abs(pin_vbe_exit - vref0)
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
let x3 = t_exit3
let x3e = t_exit3 + 20e-6
meas tran hi3 max v(vref) from=$&x3 to=$&x3e
meas tran lo3 min v(vref) from=$&x3 to=$&x3e
let b4 = t_exit3 + 50e-6
meas tran vbuf4 find v(vref_buf) at=$&b4
meas tran vref4 find v(vref) at=$&b4
let t5 = t_read_vbuf
meas tran pin_vbuf find v(tpin) at=$&t5
let x4 = t_exit4
let x4e = t_exit4 + 20e-6
meas tran hi4 max v(vref) from=$&x4 to=$&x4e
meas tran lo4 min v(vref) from=$&x4 to=$&x4e
let err_vbuf_mv = 1000*abs(pin_vbuf - vbuf4)
let exit4_mv = 1000*abs(hi4 - vref4)
if 1000*abs(lo4 - vref4) gt exit4_mv
  let exit4_mv = 1000*abs(lo4 - vref4)
end
* Supply current out of test mode, buffer on and off [R4].
let i1 = t_entry - 20e-6
meas tran ion_dd avg i(vdd) from=$&i1 to=$&t1
meas tran ion_cd avg i(vccd) from=$&i1 to=$&t1
let idd_on_ua = -(ion_dd + ion_cd)*1e6
let i2 = t_entry5 - 20e-6
let i3 = t_entry5
meas tran ioff_dd avg i(vdd) from=$&i2 to=$&i3
meas tran ioff_cd avg i(vccd) from=$&i2 to=$&i3
let idd_off_ua = -(ioff_dd + ioff_cd)*1e6
* Pass 5: the buffer off, route 4, then VBE1 and an exit sent on it [Y6].
let t6 = t_entry5
meas tran vref5 find v(vref) at=$&t6
meas tran a5 find v(xdut.a) at=$&t6
let r40 = t_route4_off - 0.5e-6
let r4e = r40 + 40e-6
meas tran p40 find v(tpin) at=$&r40
let pdev = abs(v(tpin) - p40*exp(-(time - r40)/100e-6))
meas tran pdev_max max pdev from=$&r40 to=$&r4e
let route4_off_pin_mv = 1000*pdev_max
let t7 = t_read_vbe15
meas tran pin_vbe15 find v(tpin) at=$&t7
let err5_vbe1_mv = 1000*abs(pin_vbe15 - a5)
let r51 = t_vbe_exit5 + 20e-6
let r52 = t_vbe_exit5 + 60e-6
meas tran hiv5 max v(vref) from=$&r51 to=$&r52
meas tran lov5 min v(vref) from=$&r51 to=$&r52
meas tran pin_vbe_exit5 find v(tpin) at=$&r52
if 1000*abs(hiv5 - vref5) gt vbe_exit_vref_mv
  let vbe_exit_vref_mv = 1000*abs(hiv5 - vref5)
end
if 1000*abs(lov5 - vref5) gt vbe_exit_vref_mv
  let vbe_exit_vref_mv = 1000*abs(lov5 - vref5)
end
if 1000*abs(pin_vbe_exit5 - vref5) gt vbe_exit_pin_mv
  let vbe_exit_pin_mv = 1000*abs(pin_vbe_exit5 - vref5)
end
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
if err5_vbe1_mv gt route_err_mv
  let route_err_mv = err5_vbe1_mv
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
if exit4_mv gt exit_shift_mv
  let exit_shift_mv = exit4_mv
end
let override_step_mv = 1000*(vb3 - vref0)
let override_exit_mv = 1000*abs(hi3 - vb3)
if 1000*abs(lo3 - vb3) gt override_exit_mv
  let override_exit_mv = 1000*abs(lo3 - vb3)
end
print vref_on_vbe1_mv vbe_exit_vref_mv vbe_exit_pin_mv err_vref_mv err_vbe1_mv err_vbe2_mv route_err_mv exit1_mv exit2_mv exit4_mv exit_shift_mv override_step_mv override_exit_mv err_vbuf_mv route4_off_pin_mv err5_vbe1_mv idd_on_ua idd_off_ua
.endc
.end
