* Kalvo bench vbe1_first: the recorded case of a tester that routes VBE1 first [F10]
* The pin's 10 pF starts at 0 V and meets node A (about 0.4 pF) when the VBE1 route closes; the
* loop must recover, the injector's kick being larger than the OTA's sink. The product tester
* routes VREF first (testmode bench); this bench records what the other order does. Figures:
* a_dip_mv (lowest A after the route closes, below A before entry), vref_dip_mv (largest fall of
* VREF), recover_us (time from the route closing until VREF is back within 1 mV of its value
* while routed, read at the end of the hold), pin_err_mv (pin against A before entry, at the end).
.param vdd=3.3 vccd=1.8
.include ../spice/kalvo.spice
.include vbe1_first_stim.inc
Xdut vdda 0 vccd vref tpin 0 0 0 0 rst_n tck tdi vref_buf vccd kalvo
Vdd vdda 0 {vdd}
Vccd vccd 0 {vccd}
Cload vref 0 2p
Rpin tpin 0 10meg
Cpin tpin 0 10p
Cbuf vref_buf 0 100p
.control
save v(vref) v(tpin) v(xdut.a)
tran 50n 600u
let t1 = t_entry
meas tran vref0 find v(vref) at=$&t1
meas tran a0 find v(xdut.a) at=$&t1
let t2 = t_vbe1
let t3 = t_read_vbe1
meas tran amin min v(xdut.a) from=$&t2 to=$&t3
meas tran vmin min v(vref) from=$&t2 to=$&t3
meas tran vend find v(vref) at=$&t3
meas tran pend find v(tpin) at=$&t3
let vlow = vend - 1e-3
meas tran trec when v(vref)=vlow rise=last from=$&t2 to=$&t3
let a_dip_mv = 1000*(a0 - amin)
let vref_dip_mv = 1000*(vref0 - vmin)
let recover_us = (trec - t2)*1e6
let pin_err_mv = 1000*abs(pend - a0)
print a_dip_mv vref_dip_mv recover_us pin_err_mv
.endc
.end
