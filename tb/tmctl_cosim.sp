Kalvo test-mode controller: d_cosim harness check (kalvo_tmctl_sim)
* The RTL (rtl/kalvo_tmctl.sv) in ngspice through d_cosim, its bridges and VCCD buffers, driven
* by a serial stimulus from kalvo.serial. Needs `make tmctl-cosim` (rtl/rtl.mk): the .vvp and
* build/tb/tmctl_cosim_stim.inc. TCK period 1 us; slot k (9 us) starts at 2 + 9k us; tfk is its
* 9th TCK edge (for a reset slot, RST_N's release); tf_stop the end of the last slot.
* TRIM = 1010 (-6). Checks: "mid" half a period before the 9th edge (after the 8th), "after" a
* quarter period after it. SEL is read as SEL0 + 2 SEL1 + 4 SEL2 + 8 SEL3 (SEL3 routes VREF_BUF),
* CODE as a 4-bit number.
*
* VCCD is held at 0 V from t = 0 while slots 0-2 unlock, route VREF and load override 15: every
* output must stay at 0 V (off_max_v). VCCD rises to its level in 0.2 us at the start of slot 3,
* before that slot's reset: the outputs must then show the RTL's state (slot 2 "vccd up").
*
*  slot frame  meaning                                     mid SEL  after SEL  after CODE
*   0    b2    key: unlocks (VCCD 0 V)                         -        -           -
*   1    11    route VREF (VCCD 0 V)                           -        -           -
*   2    2f    override 15 (VCCD 0 V); vccd up                 -        1          15
*   3    reset override cleared                                -        0          10
*   4    b2    key: unlocks                                    -        0          10
*   5    11    route VREF                                      0        1          10
*   6    12    route VBE1 (break-before-make)                  0        2          10
*   7    25    override 5                                      2        2           5
*   8    3a    exit from VBE1: routes VREF, stays open         0        1           5
*   9    11    route VREF (still unlocked)                     0        1           5
*  10    14    route VREF_BUF (SEL3 alone)                     0        8           5
*  11    12    route VBE1 from VREF_BUF                        0        2           5
*  12    14    route VREF_BUF from VBE1                        0        8           5
*  13    3a    exit from VREF_BUF: SEL 0, locked               8        0           5
*  14    b2    key again: unlocks                              -        0           5
*  15    11    route VREF                                      0        1           5
*  16    3a    exit from VREF: SEL 0, locked, override kept    1        0           5
*  17    14    route VREF_BUF, locked: not the key, blocks     -        0           5
*  18    b2    key while blocked: ignored                      -        0           5
*  19    reset override cleared                                -        0          10
*  20    b3    wrong key (seven bits match): blocks            -        0          10
*  21    b2    key while blocked: ignored                      -        0          10
*  22    11    route VREF while blocked: ignored               -        0          10
*  23    14    route VREF_BUF while blocked: ignored           -        0          10
* Figures: one per check (sNN_sel, sNN_code, sNN_mid_sel), sel0_on_v, sel3_on_v, off_max_v and
* tmctl_errors, the number of checks that differ from the protocol (0 to pass).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/kalvo_tmctl.spice
.include $ROOT/build/tb/tmctl_cosim_stim.inc

.param vccd = 1.8
.csparam vth = {vccd/2}

VCCD vccd 0 PWL(0 0 {tf2+0.55u} 0 {tf2+0.75u} {vccd})
VTRIM3 trim3 0 {vccd}
VTRIM2 trim2 0 0
VTRIM1 trim1 0 {vccd}
VTRIM0 trim0 0 0

Xtm vccd 0 tck tdi rst_n trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 code0 code1 code2 code3
+ kalvo_tmctl_sim

* One level-shifter input on each output, about 2 fF.
Csel0 sel0 0 2f
Csel1 sel1 0 2f
Csel2 sel2 0 2f
Csel3 sel3 0 2f
Ccode0 code0 0 2f
Ccode1 code1 0 2f
Ccode2 code2 0 2f
Ccode3 code3 0 2f

.control
set num_threads=1
save v(sel0) v(sel1) v(sel2) v(sel3) v(code0) v(code1) v(code2) v(code3)
let tstop = tf_stop + 1u
tran 10n $&tstop 0 50n
let selw = (v(sel0) gt vth) + 2 * (v(sel1) gt vth) + 4 * (v(sel2) gt vth)
let selw = selw + 8 * (v(sel3) gt vth)
let codew = (v(code0) gt vth) + 2 * (v(code1) gt vth) + 4 * (v(code2) gt vth) + 8 * (v(code3) gt vth)
let err = 0
let mid = -0.5u
let aft = 0.25u

* VCCD at 0 V (slots 0-2): every output at 0 V
let t = tf2 + 0.5u
meas tran off_sel0_v max v(sel0) from=0 to=$&t
meas tran off_sel1_v max v(sel1) from=0 to=$&t
meas tran off_sel2_v max v(sel2) from=0 to=$&t
meas tran off_sel3_v max v(sel3) from=0 to=$&t
meas tran off_code0_v max v(code0) from=0 to=$&t
meas tran off_code1_v max v(code1) from=0 to=$&t
meas tran off_code2_v max v(code2) from=0 to=$&t
meas tran off_code3_v max v(code3) from=0 to=$&t
compose offv values $&off_sel0_v $&off_sel1_v $&off_sel2_v $&off_sel3_v $&off_code0_v $&off_code1_v $&off_code2_v $&off_code3_v
let off_max_v = vecmax(offv)
echo "off_max_v = $&off_max_v"
let err = err + (off_max_v gt 0.05)
* slot 2, VCCD up (0.5 us after its ramp, before the reset): VREF routed, override 15
let t = tf2 + 1.25u
meas tran s02_sel find selw at=$&t
meas tran s02_code find codew at=$&t
meas tran sel0_on_v find v(sel0) at=$&t
let err = err + (abs(s02_sel - 1) gt 0.5) + (abs(s02_code - 15) gt 0.5)
* slot 3: reset clears the route and the override
let t = tf3 + aft
meas tran s03_sel find selw at=$&t
meas tran s03_code find codew at=$&t
let err = err + (abs(s03_sel - 0) gt 0.5) + (abs(s03_code - 10) gt 0.5)
* slot 4: key
let t = tf4 + aft
meas tran s04_sel find selw at=$&t
meas tran s04_code find codew at=$&t
let err = err + (abs(s04_sel - 0) gt 0.5) + (abs(s04_code - 10) gt 0.5)
* slot 5: route VREF
let t = tf5 + mid
meas tran s05_mid_sel find selw at=$&t
let t = tf5 + aft
meas tran s05_sel find selw at=$&t
meas tran s05_code find codew at=$&t
let err = err + (abs(s05_mid_sel - 0) gt 0.5)
let err = err + (abs(s05_sel - 1) gt 0.5) + (abs(s05_code - 10) gt 0.5)
* slot 6: route VBE1, break-before-make
let t = tf6 + mid
meas tran s06_mid_sel find selw at=$&t
let t = tf6 + aft
meas tran s06_sel find selw at=$&t
meas tran s06_code find codew at=$&t
let err = err + (abs(s06_mid_sel - 0) gt 0.5)
let err = err + (abs(s06_sel - 2) gt 0.5) + (abs(s06_code - 10) gt 0.5)
* slot 7: override 5; not a route, so SEL stays closed on its 8th edge
let t = tf7 + mid
meas tran s07_mid_sel find selw at=$&t
let t = tf7 + aft
meas tran s07_sel find selw at=$&t
meas tran s07_code find codew at=$&t
let err = err + (abs(s07_mid_sel - 2) gt 0.5)
let err = err + (abs(s07_sel - 2) gt 0.5) + (abs(s07_code - 5) gt 0.5)
* slot 8: exit from VBE1: answered by routing VREF, break-before-make (design review, L6)
let t = tf8 + mid
meas tran s08_mid_sel find selw at=$&t
let t = tf8 + aft
meas tran s08_sel find selw at=$&t
meas tran s08_code find codew at=$&t
let err = err + (abs(s08_mid_sel - 0) gt 0.5)
let err = err + (abs(s08_sel - 1) gt 0.5) + (abs(s08_code - 5) gt 0.5)
* slot 9: route VREF: taken, so the controller stayed open after the exit of slot 8
let t = tf9 + mid
meas tran s09_mid_sel find selw at=$&t
let t = tf9 + aft
meas tran s09_sel find selw at=$&t
meas tran s09_code find codew at=$&t
let err = err + (abs(s09_mid_sel - 0) gt 0.5)
let err = err + (abs(s09_sel - 1) gt 0.5) + (abs(s09_code - 5) gt 0.5)
* slot 10: route VREF_BUF from VREF, break-before-make: SEL3 alone
let t = tf10 + mid
meas tran s10_mid_sel find selw at=$&t
let t = tf10 + aft
meas tran s10_sel find selw at=$&t
meas tran s10_code find codew at=$&t
meas tran sel3_on_v find v(sel3) at=$&t
let err = err + (abs(s10_mid_sel - 0) gt 0.5)
let err = err + (abs(s10_sel - 8) gt 0.5) + (abs(s10_code - 5) gt 0.5)
* slot 11: route VBE1 from VREF_BUF, break-before-make
let t = tf11 + mid
meas tran s11_mid_sel find selw at=$&t
let t = tf11 + aft
meas tran s11_sel find selw at=$&t
meas tran s11_code find codew at=$&t
let err = err + (abs(s11_mid_sel - 0) gt 0.5)
let err = err + (abs(s11_sel - 2) gt 0.5) + (abs(s11_code - 5) gt 0.5)
* slot 12: route VREF_BUF from VBE1, break-before-make
let t = tf12 + mid
meas tran s12_mid_sel find selw at=$&t
let t = tf12 + aft
meas tran s12_sel find selw at=$&t
meas tran s12_code find codew at=$&t
let err = err + (abs(s12_mid_sel - 0) gt 0.5)
let err = err + (abs(s12_sel - 8) gt 0.5) + (abs(s12_code - 5) gt 0.5)
* slot 13: exit from VREF_BUF: SEL3 held to the 9th edge, then SEL 0, locked, override kept
let t = tf13 + mid
meas tran s13_mid_sel find selw at=$&t
let t = tf13 + aft
meas tran s13_sel find selw at=$&t
meas tran s13_code find codew at=$&t
let err = err + (abs(s13_mid_sel - 8) gt 0.5)
let err = err + (abs(s13_sel - 0) gt 0.5) + (abs(s13_code - 5) gt 0.5)
* slot 14: the key again after the exit: unlocks
let t = tf14 + aft
meas tran s14_sel find selw at=$&t
meas tran s14_code find codew at=$&t
let err = err + (abs(s14_sel - 0) gt 0.5) + (abs(s14_code - 5) gt 0.5)
* slot 15: route VREF: taken, so the exit of slot 13 locked and the key of slot 14 unlocked
let t = tf15 + mid
meas tran s15_mid_sel find selw at=$&t
let t = tf15 + aft
meas tran s15_sel find selw at=$&t
meas tran s15_code find codew at=$&t
let err = err + (abs(s15_mid_sel - 0) gt 0.5)
let err = err + (abs(s15_sel - 1) gt 0.5) + (abs(s15_code - 5) gt 0.5)
* slot 16: exit from VREF: SEL 0, override kept
let t = tf16 + mid
meas tran s16_mid_sel find selw at=$&t
let t = tf16 + aft
meas tran s16_sel find selw at=$&t
meas tran s16_code find codew at=$&t
let err = err + (abs(s16_mid_sel - 1) gt 0.5)
let err = err + (abs(s16_sel - 0) gt 0.5) + (abs(s16_code - 5) gt 0.5)
* slot 17: route VREF_BUF while locked: not the key, blocks
let t = tf17 + aft
meas tran s17_sel find selw at=$&t
meas tran s17_code find codew at=$&t
let err = err + (abs(s17_sel - 0) gt 0.5) + (abs(s17_code - 5) gt 0.5)
* slot 18: the key while blocked: ignored
let t = tf18 + aft
meas tran s18_sel find selw at=$&t
meas tran s18_code find codew at=$&t
let err = err + (abs(s18_sel - 0) gt 0.5) + (abs(s18_code - 5) gt 0.5)
* slot 19: reset clears the override
let t = tf19 + aft
meas tran s19_sel find selw at=$&t
meas tran s19_code find codew at=$&t
let err = err + (abs(s19_sel - 0) gt 0.5) + (abs(s19_code - 10) gt 0.5)
* slot 20: wrong key b3: blocks
let t = tf20 + aft
meas tran s20_sel find selw at=$&t
meas tran s20_code find codew at=$&t
let err = err + (abs(s20_sel - 0) gt 0.5) + (abs(s20_code - 10) gt 0.5)
* slot 21: the key while blocked: ignored
let t = tf21 + aft
meas tran s21_sel find selw at=$&t
meas tran s21_code find codew at=$&t
let err = err + (abs(s21_sel - 0) gt 0.5) + (abs(s21_code - 10) gt 0.5)
* slot 22: route VREF while blocked: ignored
let t = tf22 + aft
meas tran s22_sel find selw at=$&t
meas tran s22_code find codew at=$&t
let err = err + (abs(s22_sel - 0) gt 0.5) + (abs(s22_code - 10) gt 0.5)
* slot 23: route VREF_BUF while blocked: ignored
let t = tf23 + aft
meas tran s23_sel find selw at=$&t
meas tran s23_code find codew at=$&t
let err = err + (abs(s23_sel - 0) gt 0.5) + (abs(s23_code - 10) gt 0.5)

echo "tmctl_errors = $&err"
.endc
.end
